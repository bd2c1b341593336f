*-------------------------------------------------------------------------------
* zc_cmp.spice         zero-crossing comparator, OUTN against VCM
*-------------------------------------------------------------------------------
* A PMOS input pair on a mirror load, a common-source NMOS stage and two
* inverters. OUT is high when INP is above INN. The inputs sit at 3/8 of the
* supply, too low for an NMOS pair. IB sinks 10 uA from the bias tree; the cell
* takes about 18 uA in all, against 20 uA budgeted. About 1 mV of hysteresis keeps OUT at a rail when the
* inputs rest together, so the inverters draw no crossover current.

.subckt zc_cmp VDD VSS IB INP INN OUT

* ---- bias -----------------------------------------------------------------------
XMB   IB    IB    VDD   VDD  sg13_lv_pmos  w=40u   l=1u   ng=8   $ 10 uA, 5 um unit fingers, weak inversion
XMT   tail  IB    VDD   VDD  sg13_lv_pmos  w=20u   l=1u   ng=4   $ 5 uA tail, W/L 20: vdsat below 0.1 V, 0.17 V of VSD at ss_cold

* ---- input low-pass ---------------------------------------------------------------
* With the chain chopped, a ripple of a few mV near 1 MHz rides on OUTN. Two RC
* sections (1 us each, the second also loaded by the pair's gate) take a 4 mV
* peak-to-peak triangle at 1 MHz to 0.06 mV to 0.1 mV at the gate, against
* 0.75 mV of hysteresis; one section at 100 kHz would leave about 0.3 mV. The
* crossing is seen 2.8 us to 4 us later, at most 1.4 deg at 1 kHz.
XRF1  INP   inf1  VSS   rppd         w=0.5u  l=385u  b=0     $ 200 kOhm, OUTN sees 10 pF behind it
XCF1  inf1  VSS   cap_cmim           w=58u   l=58u           $ 5 pF
XRF2  inf1  inf2  VSS   rppd         w=0.5u  l=385u  b=0
XCF2  inf2  VSS   cap_cmim           w=58u   l=58u

* ---- input pair -----------------------------------------------------------------
* Bulk on the common source. INN drives the diode side, so the output side
* rises when INN is above INP and the two inversions after it give OUT high
* for INP above INN.
XM1   d1    INN   tail  tail sg13_lv_pmos  w=32u   l=2u   ng=4   $ 64 um2: 0.39 mV of pair offset at one sigma
XM2   a     inf2  tail  tail sg13_lv_pmos  w=32u   l=2u   ng=4   $ 2.5 uA each near weak inversion, gm about 45 uS

* ---- mirror load ----------------------------------------------------------------
XM3   d1    d1    VSS   VSS  sg13_lv_nmos  w=4u    l=12u  ng=1   $ 48 um2 and gm/ID near 8: 0.25 mV input-referred at one sigma
XM4   a     d1    VSS   VSS  sg13_lv_nmos  w=4u    l=12u  ng=1   $ long L gives the first stage about 40 dB

* ---- second stage ---------------------------------------------------------------
XM6   b     a     VSS   VSS  sg13_lv_nmos  w=8u    l=12u  ng=2   $ twice XM4 at twice its current: no systematic offset
XM7   b     IB    VDD   VDD  sg13_lv_pmos  w=20u   l=1u   ng=4   $ 5 uA load, about 30 dB more gain

* ---- hysteresis -----------------------------------------------------------------
* A 15 nA source is steered into node a while OUT is low and into the diode d1
* while OUT is high, so OUT rises about 0.45 mV above the input at which it
* would switch without hysteresis and falls about 0.45 mV below it. The source
* is never left open: with a single switch into a, its drain floated, was lifted
* above VDD by the switch's gate edge, and chain transients stopped on a time
* step too small as OUT rose under a fast slew (doc/design_failures.rst, 9.4).
XMH1  h     IB    VDD   VDD  sg13_lv_pmos  w=0.5u  l=8u   ng=1   $ W/L 1/640 of XMB's: 15 nA
XMH2  a     OUT   h     VDD  sg13_lv_pmos  w=0.5u  l=0.13u ng=1  $ on while OUT is low
XMH3  d1    c     h     VDD  sg13_lv_pmos  w=0.5u  l=0.13u ng=1  $ on while OUT is high

* ---- logic levels ---------------------------------------------------------------
* Own devices rather than the kit's inverter cell: with sg13g2_inv_1 here the
* ramp of the zc_cmp bench stopped on a time step too small at ss_hot, at the
* falling trip (doc/design_failures.rst, 8.2).
XI1P  c     b     VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1  $ minimum length, about inv_1's strength
XI1N  c     b     VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XI2P  OUT   c     VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1  $ drives ZC's 100 um of wire
XI2N  OUT   c     VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1

* ---- estimated wire loads ---------------------------------------------------
* OUT runs about 100 um to the logic's ZC input. The nodes of the hysteresis
* loop carry a few um of wire each; without it, h held only the sub-fF
* junctions of three small devices, and the zc_cmp bench stopped on a time step
* too small at ss_cold at the rising trip (doc/design_failures.rst, 9.5).
CWA   a     VSS   5f
CWB   b     VSS   2f
CWC   c     VSS   2f
CWH   h     VSS   2f
CWOUT OUT   VSS   15f

.ends zc_cmp
