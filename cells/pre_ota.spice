*-------------------------------------------------------------------------------
* pre_ota.spice        low-noise PMOS-input two-stage Miller op-amp
*-------------------------------------------------------------------------------
* Two gain stages and an NMOS source follower. The follower keeps the 2 kOhm
* signal load (string and PGA input) off the second stage, whose gain would
* otherwise fall to about 2 and leave the open-loop gain below 73 dB.
* Supply current 398 uA at tt, the 10 uA reference included.

.subckt pre_ota VDD VSS IB INP INN OUT

* ---- bias -----------------------------------------------------------------------
XMB   IB    IB    VDD   VDD  sg13_lv_pmos  w=60u     l=2u     ng=2     $ 10 uA reference, 30 um unit fingers
XMBN  nb    IB    VDD   VDD  sg13_lv_pmos  w=30u     l=2u     ng=1     $ 5 uA to the NMOS diode
XMNB  nb    nb    VSS   VSS  sg13_lv_nmos  w=4u      l=2u     ng=1     $ 5 uA, 4 um unit finger

* ---- tail -----------------------------------------------------------------------
XMT   tail  IB    VDD   VDD  sg13_lv_pmos  w=1080u   l=2u     ng=36    $ 180 uA, vdsat 0.12 V against 0.30 V at ss_cold

* ---- input pair -----------------------------------------------------------------
* Bulk on the common source in the pair's own n-well.
XM1   d1    INP   tail  tail sg13_lv_pmos  w=15000u  l=2.5u   ng=500   $ allocation: 41730 um2, here 37500 um2
XM2   d2    INN   tail  tail sg13_lv_pmos  w=15000u  l=2.5u   ng=500   $ allocation: 132 uA, here 90 uA at gm/ID 30
* Fingers are 30 um, so the middle of each finger lies within the latch-up
* rule's 20 um of the well taps above and below its row. Ten rows of 50 fingers
* each, ABAB rows alternating with BABA, hold both devices about one centroid.
* The pair gets 32 % less current than allocated, because the cell keeps to its
* own 400 uA. The allocation's 263 uA tail needs current that pga_ota and
* out_ota spend above 15 times their loads (290 uA and 230 uA against 262 uA and
* 180 uA). At 90 uA the wide device reaches gm/ID 30 instead of 24, so the
* whole cell's thermal part in the noise bench (schematic) is 3.6e-13 V2 at tt
* and 5.3e-13 V2 at ss_hot, against 3.7e-13 V2 and 5.1e-13 V2 allocated to the
* pair. The area is 10 % short, so flicker is 2.6e-13 V2 and 3.4e-13 V2 against
* 2.1e-13 V2 and 2.8e-13 V2. The same runs give the chain -119.01 dBV at tt and
* -117.62 dBV at ss_hot.

* ---- mirror load ----------------------------------------------------------------
XM3   d2    d2    VSS   VSS  sg13_lv_nmos  w=135u    l=24u    ng=8     $ gm/ID 6.4, 3240 um2, 17 % of own noise
XM4   d1    d2    VSS   VSS  sg13_lv_nmos  w=135u    l=24u    ng=8     $ VGS 0.49 V at ss_hot keeps the pair 75 mV above vdsat

* ---- second stage ---------------------------------------------------------------
XM6   n2    d1    VSS   VSS  sg13_lv_nmos  w=24u     l=4u     ng=4     $ 60 uA, gm/ID 8, VGS near the mirror's for zero offset
XM7   n2    IB    VDD   VDD  sg13_lv_pmos  w=360u    l=2u     ng=12    $ 60 uA, wide for the follower's upper swing

* ---- output follower ------------------------------------------------------------
* Output stage 144 uA, 16 times the 8.95 uA peak load at maximum gain
* (17.8 mV into the 5 kOhm string and the 3.3 kOhm PGA input). L is 2 um,
* not minimum, because the longer device has about 60 mV less threshold,
* which the upper swing needs at ss_cold.
XM8   VDD   n2    OUT   VSS  sg13_lv_nmos  w=400u    l=2u     ng=40    $ gm/ID 20, gain 0.75 into 2 kOhm
XM9   OUT   nb    VSS   VSS  sg13_lv_nmos  w=108u    l=2u     ng=27    $ 144 uA, 27 units

* ---- compensation ---------------------------------------------------------------
* Rz is 1/gm6 (2.1 kOhm) plus 2.3 kOhm, so its left-half-plane zero near
* 0.8 MHz offsets the inverting-input pole (about 50 pF behind 1.1 kOhm at
* 10 dB) and the mirror doublet. A smaller Rz loses phase margin at ff_hot,
* where 1/gm6 is largest.
XRZ   d1    cz    VSS        rppd          w=1u      l=17u    b=0      $ 4.44 kOhm at tt
* The kit allows at most 5625 um2 a MIM device, so the 86.4 pF is sixteen
* 60 um squares.
XC1   cz    n2               cap_cmim      w=60u     l=60u             $ 16 x 5.4 pF, GBW 3.5 MHz at tt, 2.5 MHz at ss_hot
XC2   cz    n2               cap_cmim      w=60u     l=60u
XC3   cz    n2               cap_cmim      w=60u     l=60u
XC4   cz    n2               cap_cmim      w=60u     l=60u
XC5   cz    n2               cap_cmim      w=60u     l=60u
XC6   cz    n2               cap_cmim      w=60u     l=60u
XC7   cz    n2               cap_cmim      w=60u     l=60u
XC8   cz    n2               cap_cmim      w=60u     l=60u
XC9   cz    n2               cap_cmim      w=60u     l=60u
XC10  cz    n2               cap_cmim      w=60u     l=60u
XC11  cz    n2               cap_cmim      w=60u     l=60u
XC12  cz    n2               cap_cmim      w=60u     l=60u
XC13  cz    n2               cap_cmim      w=60u     l=60u
XC14  cz    n2               cap_cmim      w=60u     l=60u
XC15  cz    n2               cap_cmim      w=60u     l=60u
XC16  cz    n2               cap_cmim      w=60u     l=60u

.ends pre_ota
