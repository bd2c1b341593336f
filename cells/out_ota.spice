*-------------------------------------------------------------------------------
* out_ota.spice        unity-stage two-stage Miller op-amp
*-------------------------------------------------------------------------------
.subckt out_ota VDD VSS IB INP INN OUT

* ---- bias -------------------------------------------------------------------
XMB    IB    IB    VDD   VDD   sg13_lv_pmos  w=16u   l=2u   ng=2    ; 10 uA diode, 5 uA a finger
XMT    TAIL  IB    VDD   VDD   sg13_lv_pmos  w=8u    l=2u   ng=1    ; 5 uA keeps gm1 and Cc small

* ---- input pair -------------------------------------------------------------
XM1    X     INP   TAIL  TAIL  sg13_lv_pmos  w=60u   l=4u   ng=12   ; 240 um2 at 2.5 uA (allocation: 369 um2 at 1.3 uA)
XM2    D2    INN   TAIL  TAIL  sg13_lv_pmos  w=60u   l=4u   ng=12   ; gm/ID 21
* The tail is one finger of the bias diode, about twice the allocated current,
* so less area gives the same own noise: 7.0e-11 V2 at tt and 9.3e-11 V2 at
* ss_hot in the noise bench (schematic), against 7.1e-11 V2 and 9.5e-11 V2
* allocated. The stage is 0.4 % of the chain noise.

* ---- mirror load ------------------------------------------------------------
XM3    X     D2    VSS   VSS   sg13_lv_nmos  w=8u    l=12u  ng=2    ; W/L 0.67 at 2.5 uA, vdsat below VGS of XM6
XM4    D2    D2    VSS   VSS   sg13_lv_nmos  w=8u    l=12u  ng=2

* ---- output stage -----------------------------------------------------------
* 230 uA is 19 times the 12 uA peak load (ADC and out_fb).
XM6    OUT   X     VSS   VSS   sg13_lv_nmos  w=240u  l=2u   ng=48   ; weak inversion, vdsat 0.12 V at ss_cold
XM7    OUT   IB    VDD   VDD   sg13_lv_pmos  w=368u  l=2u   ng=46   ; 23 times XMB

* ---- compensation -----------------------------------------------------------
XRZ    X     XZ    VSS   rppd                w=1u    l=8u   b=0     ; 2.2 kOhm
XCC    XZ    OUT   cap_cmim                  w=58u   l=58u          ; 5.0 pF, gm1/Cc = 1.6 MHz

* ---- estimated wire loads ---------------------------------------------------
CWX    X     VSS   20f
CWD2   D2    VSS   10f
CWTAIL TAIL  VSS   20f
CWOUT  OUT   VSS   30f
CWINN  INN   VSS   10f

.ends out_ota
