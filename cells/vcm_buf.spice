*-------------------------------------------------------------------------------
* vcm_buf.spice        3/8 supply divider and VCM follower
*-------------------------------------------------------------------------------
.subckt vcm_buf VDD VSS IB VCMF FB VCM

* ---- divider, 8 equal units -----------------------------------------------------
* About 1 uA. C_VCM on VCMF puts the divider's own noise below 1 Hz.
XRd1   VDD   nd1   VSS  rppd  w=0.5u  l=290u  b=0    ; 150 kOhm unit
XRd2   nd1   nd2   VSS  rppd  w=0.5u  l=290u  b=0
XRd3   nd2   nd3   VSS  rppd  w=0.5u  l=290u  b=0
XRd4   nd3   nd4   VSS  rppd  w=0.5u  l=290u  b=0
XRd5   nd4   VCMF  VSS  rppd  w=0.5u  l=290u  b=0
XRd6   VCMF  nd6   VSS  rppd  w=0.5u  l=290u  b=0
XRd7   nd6   nd7   VSS  rppd  w=0.5u  l=290u  b=0
XRd8   nd7   VSS   VSS  rppd  w=0.5u  l=290u  b=0

* ---- reference and tail ---------------------------------------------------------
XMb    IB    IB    VDD   VDD  sg13_lv_pmos  w=50u   l=2u   ng=5    ; 10 uA, gm/ID 16
XMt    ntail IB    VDD   VDD  sg13_lv_pmos  w=200u  l=2u   ng=20   ; 40 uA, 4 x XMb, VSD 0.25 V at ss_cold

* ---- input pair -----------------------------------------------------------------
* XMp sits on the mirror's diode side, so its gate is the non-inverting input.
XMp    nmir  VCMF  ntail ntail sg13_lv_pmos  w=600u  l=3u   ng=60   ; 20 uA, gm/ID 23, 1800 um2 for flicker
XMn    VCM   FB    ntail ntail sg13_lv_pmos  w=600u  l=3u   ng=60

* ---- mirror load ----------------------------------------------------------------
XMl1   nmir  nmir  VSS   VSS  sg13_lv_nmos  w=24u   l=12u  ng=3    ; gm/ID 8, a fifth of the noise
XMl2   VCM   nmir  VSS   VSS  sg13_lv_nmos  w=24u   l=12u  ng=3

* ---- output capacitor -----------------------------------------------------------
* Holds the unity-gain frequency near 4 MHz, below the mirror pole, so the phase
* margin stays above 64 deg at every corner for 1 pF to 6 pF of gate load.
XCc    VCM   VSS   cap_cmim  w=70u  l=70u                                  ; 7.4 pF

* ---- estimated wire loads ---------------------------------------------------
Cw_vcmf   VCMF   VSS  50f
Cw_tail   ntail  VSS  50f
Cw_mir    nmir   VSS  30f
Cw_vcm    VCM    VSS  100f
Cw_ib     IB     VSS  30f

.ends vcm_buf
