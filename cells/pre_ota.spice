*-------------------------------------------------------------------------------
* pre_ota.spice        chopped low-noise PMOS-input two-stage Miller op-amp
*-------------------------------------------------------------------------------
* PH1 and PH2 are non-overlapping phases, full swing. With PH1 held high and
* PH2 low the cell is a plain op-amp with INP on XM1. The NMOS source follower
* keeps the 2 kOhm signal load (string and PGA input) off the second stage.
* Supply current 544 uA at tt, the 10 uA reference included.

.subckt pre_ota VDD VSS IB INP INN OUT PH1 PH2

* ---- bias -----------------------------------------------------------------------
XMB   IB     IB     VDD    VDD    sg13_lv_pmos  w=60u     l=2u     ng=2     $ 10 uA reference, 30 um unit fingers
XMBN  nb     IB     VDD    VDD    sg13_lv_pmos  w=30u     l=2u     ng=1     $ 5 uA to the NMOS diode
XMNB  nb     nb     VSS    VSS    sg13_lv_nmos  w=4u      l=2u     ng=1     $ 5 uA, 4 um unit finger

* ---- tail -----------------------------------------------------------------------
XMT   tail   IB     VDD    VDD    sg13_lv_pmos  w=1920u   l=2u     ng=64    $ 320 uA, same density as the 10 uA diode

* ---- input chopper --------------------------------------------------------------
* NMOS only, because at VCM the PMOS half of a transmission gate does not
* conduct at 1.08 V. PH1 puts INP on XM1, PH2 puts INP on XM2.
XSI1  INP    PH1    g1     VSS    sg13_lv_nmos  w=240u    l=0.13u  ng=24    $ 18.5 Ohm at ss_cold, 10 um fingers
XSI2  INN    PH1    g2     VSS    sg13_lv_nmos  w=240u    l=0.13u  ng=24
XSI3  INP    PH2    g2     VSS    sg13_lv_nmos  w=240u    l=0.13u  ng=24
XSI4  INN    PH2    g1     VSS    sg13_lv_nmos  w=240u    l=0.13u  ng=24

* ---- input pair -----------------------------------------------------------------
* Bulk on the common source in the pair's own n-well.
XM1   d1     g1     tail   tail   sg13_lv_pmos  w=15000u  l=2.5u   ng=500   $ 157.5 uA, gm/ID 28 at tt
XM2   d2     g2     tail   tail   sg13_lv_pmos  w=15000u  l=2.5u   ng=500   $ 37500 um2, as before chopping
* Fingers are 30 um, so the middle of each finger lies within the latch-up
* rule's 20 um of the well taps above and below its row.
* The area stays whole, because the resting phase keeps the pair's flicker.
* The higher current took the chain to -117.95 dBV at ss_hot (schematic), and
* the pair could shrink to about 60 % before the chain fell back to the
* -117.5 dBV it had before chopping.

* ---- cascodes -------------------------------------------------------------------
* The cascodes hold the pair's drains still, so the demodulator below switches
* only their drains and never the pair's 7 pF.
XMC1  c1     casc   d1     d1     sg13_lv_pmos  w=1920u   l=1u     ng=64    $ 64 fingers against the replica's two
XMC2  c2     casc   d2     d2     sg13_lv_pmos  w=1920u   l=1u     ng=64

* ---- cascode gate ---------------------------------------------------------------
* A replica cascode hangs from the pair's common source through XRSD, so the
* pair's drains follow its source at every corner and input level. XMCN runs
* at the edge of saturation and passes about 4.5 uA, which the tail loses as a
* common-mode current, so the pair keeps 0.21 V to 0.22 V of drain-source.
XRSD  tail   shift  VSS           rppd          w=0.5u    l=96u    b=0      $ 49 kOhm
XMCR  casc   casc   shift  shift  sg13_lv_pmos  w=60u     l=1u     ng=2     $ density of XMC1 and XMC2
XMCN  casc   nb     VSS    VSS    sg13_lv_nmos  w=4u      l=2u     ng=1     $ 5 uA, one unit of XMNB

* ---- demodulator ----------------------------------------------------------------
* Each cascode drives its own mirror device, so one switch set both demodulates
* the pair's current and exchanges the mirror's diode and output sides.
XSD1  c1     PH1    stage1 VSS    sg13_lv_nmos  w=40u     l=0.13u  ng=4     $ 68 Ohm at ss_cold, node at 0.34 V
XSD2  c2     PH1    mirror VSS    sg13_lv_nmos  w=40u     l=0.13u  ng=4
XSD3  c1     PH2    mirror VSS    sg13_lv_nmos  w=40u     l=0.13u  ng=4
XSD4  c2     PH2    stage1 VSS    sg13_lv_nmos  w=40u     l=0.13u  ng=4

* ---- mirror ---------------------------------------------------------------------
* Wide devices near weak inversion keep the mirror node at 0.34 V at ss_cold.
* At ff_hot the node falls to 0.20 V, and L = 4 um holds the devices' output
* resistance there. Degeneration brings their noise current toward 4kT/R, a
* quarter of the pair's.
XM3   c1     mirror s3     VSS    sg13_lv_nmos  w=1000u   l=4u     ng=40    $ VGS 0.26 V at ss_cold, 25 um fingers
XM4   c2     mirror s4     VSS    sg13_lv_nmos  w=1000u   l=4u     ng=40
XR3A  s3     VSS    VSS           rppd          w=2u      l=29.5u  b=0      $ eight 3.84 kOhm units, 76 mV
XR3B  s3     VSS    VSS           rppd          w=2u      l=29.5u  b=0
XR3C  s3     VSS    VSS           rppd          w=2u      l=29.5u  b=0
XR3D  s3     VSS    VSS           rppd          w=2u      l=29.5u  b=0
XR3E  s3     VSS    VSS           rppd          w=2u      l=29.5u  b=0
XR3F  s3     VSS    VSS           rppd          w=2u      l=29.5u  b=0
XR3G  s3     VSS    VSS           rppd          w=2u      l=29.5u  b=0
XR3H  s3     VSS    VSS           rppd          w=2u      l=29.5u  b=0
XR4A  s4     VSS    VSS           rppd          w=2u      l=29.5u  b=0
XR4B  s4     VSS    VSS           rppd          w=2u      l=29.5u  b=0
XR4C  s4     VSS    VSS           rppd          w=2u      l=29.5u  b=0
XR4D  s4     VSS    VSS           rppd          w=2u      l=29.5u  b=0
XR4E  s4     VSS    VSS           rppd          w=2u      l=29.5u  b=0
XR4F  s4     VSS    VSS           rppd          w=2u      l=29.5u  b=0
XR4G  s4     VSS    VSS           rppd          w=2u      l=29.5u  b=0
XR4H  s4     VSS    VSS           rppd          w=2u      l=29.5u  b=0

* ---- second stage ---------------------------------------------------------------
* XM6 and its three resistor units are 3/8 of a mirror leg at 60 uA, so the
* first-stage output sits at the mirror node's voltage at every corner and
* the demodulator swaps two nodes at the same level. XMC6 holds XM6's drain at
* its gate voltage, as the mirror's drains are, so drain-induced barrier
* lowering shifts both alike. It also raises the stage's gain, because the
* mirror alone leaves the first stage only 34 dB to 45 dB.
XM6   d6     stage1 s6     VSS    sg13_lv_nmos  w=375u    l=4u     ng=15    $ 15 fingers against the mirror's 40
XR6A  s6     VSS    VSS           rppd          w=2u      l=29.5u  b=0
XR6B  s6     VSS    VSS           rppd          w=2u      l=29.5u  b=0
XR6C  s6     VSS    VSS           rppd          w=2u      l=29.5u  b=0
XMC6  n2     cascn  d6     VSS    sg13_lv_nmos  w=96u     l=0.5u   ng=12    $ 8 um fingers, 5 uA a finger
XM7   n2     IB     VDD    VDD    sg13_lv_pmos  w=360u    l=2u     ng=12    $ 60 uA, wide for the follower's upper swing

* ---- second-stage cascode gate --------------------------------------------------
* One finger each of XMC6 and XM6 over four resistor units in series, at 5 uA.
XMBC  cascn  IB     VDD    VDD    sg13_lv_pmos  w=30u     l=2u     ng=1     $ 5 uA, one unit of XMB
XMRC  cascn  cascn  rep6   VSS    sg13_lv_nmos  w=8u      l=0.5u   ng=1     $ one finger of XMC6
XMR6  rep6   rep6   rr1    VSS    sg13_lv_nmos  w=25u     l=4u     ng=1     $ one finger of XM6
XRR1  rr1    rr2    VSS           rppd          w=2u      l=29.5u  b=0      $ 15.4 kOhm, 77 mV as under XM6
XRR2  rr2    rr3    VSS           rppd          w=2u      l=29.5u  b=0
XRR3  rr3    rr4    VSS           rppd          w=2u      l=29.5u  b=0
XRR4  rr4    VSS    VSS           rppd          w=2u      l=29.5u  b=0

* ---- output follower ------------------------------------------------------------
* Output stage 144 uA, 16 times the 8.95 uA peak load at maximum gain
* (17.8 mV into the 5 kOhm string and the 3.3 kOhm PGA input). L is 2 um,
* not minimum, because the longer device has about 60 mV less threshold,
* which the upper swing needs at ss_cold.
XM8   VDD    n2     OUT    VSS    sg13_lv_nmos  w=400u    l=2u     ng=40    $ gm/ID 20, gain 0.75 into 2 kOhm
XM9   OUT    nb     VSS    VSS    sg13_lv_nmos  w=108u    l=2u     ng=27    $ 144 uA, 27 units

* ---- compensation ---------------------------------------------------------------
* The window for Rz is narrow, because 1/gm of the degenerated second stage
* grows with temperature. 2.8 kOhm left 61 deg of phase margin at ff_hot, and
* 3.6 kOhm 40 deg at ss_cold, where the zero fell below the crossover.
XRZ   stage1 cz     VSS           rppd          w=1u      l=11.5u  b=0      $ 3.0 kOhm at tt
* The kit allows at most 5625 um2 a MIM device, so Cc is 60 um squares.
XC1   cz     n2                   cap_cmim      w=60u     l=60u             $ 27 x 5.4 pF, gm1/Cc as before chopping
XC2   cz     n2                   cap_cmim      w=60u     l=60u
XC3   cz     n2                   cap_cmim      w=60u     l=60u
XC4   cz     n2                   cap_cmim      w=60u     l=60u
XC5   cz     n2                   cap_cmim      w=60u     l=60u
XC6   cz     n2                   cap_cmim      w=60u     l=60u
XC7   cz     n2                   cap_cmim      w=60u     l=60u
XC8   cz     n2                   cap_cmim      w=60u     l=60u
XC9   cz     n2                   cap_cmim      w=60u     l=60u
XC10  cz     n2                   cap_cmim      w=60u     l=60u
XC11  cz     n2                   cap_cmim      w=60u     l=60u
XC12  cz     n2                   cap_cmim      w=60u     l=60u
XC13  cz     n2                   cap_cmim      w=60u     l=60u
XC14  cz     n2                   cap_cmim      w=60u     l=60u
XC15  cz     n2                   cap_cmim      w=60u     l=60u
XC16  cz     n2                   cap_cmim      w=60u     l=60u
XC17  cz     n2                   cap_cmim      w=60u     l=60u
XC18  cz     n2                   cap_cmim      w=60u     l=60u
XC19  cz     n2                   cap_cmim      w=60u     l=60u
XC20  cz     n2                   cap_cmim      w=60u     l=60u
XC21  cz     n2                   cap_cmim      w=60u     l=60u
XC22  cz     n2                   cap_cmim      w=60u     l=60u
XC23  cz     n2                   cap_cmim      w=60u     l=60u
XC24  cz     n2                   cap_cmim      w=60u     l=60u
XC25  cz     n2                   cap_cmim      w=60u     l=60u
XC26  cz     n2                   cap_cmim      w=60u     l=60u
XC27  cz     n2                   cap_cmim      w=60u     l=60u

.ends pre_ota
