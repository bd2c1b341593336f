*-------------------------------------------------------------------------------
* pga_ota.spice        PGA two-stage Miller op-amp
*-------------------------------------------------------------------------------
.subckt pga_ota VDD VSS IB INP INN OUT

* ---- bias -------------------------------------------------------------------
XMB    IB    IB    VDD   VDD   sg13_lv_pmos  w=16u   l=2u     ng=2    ; 10 uA diode, 5 uA a finger
XMT    TAIL  IB    VDD   VDD   sg13_lv_pmos  w=32u   l=2u     ng=4    ; 20 uA, 119 mV over vdsat at ss_cold

* ---- input pair -------------------------------------------------------------
* Short wide devices give the least flicker noise for the INN capacitance,
* because the drain overlap of XM2 is multiplied by the gain to D2.
XM1    X     INP   TAIL  TAIL  sg13_lv_pmos  w=320u  l=1u     ng=32   ; gm/ID 28, 2.9e-11 V2 own noise at tt (allocation: 4.1e-11)
XM2    D2    INN   TAIL  TAIL  sg13_lv_pmos  w=320u  l=1u     ng=32   ; 0.80 pF into INN at tt

* ---- mirror load ------------------------------------------------------------
XM3    X     D2    VSS   VSS   sg13_lv_nmos  w=32u   l=8u     ng=8    ; W/L 4, vdsat below VGS of XM6 at ff_hot
XM4    D2    D2    VSS   VSS   sg13_lv_nmos  w=32u   l=8u     ng=8    ; 15 % of the noise, gain to D2 of 1

* ---- output stage -----------------------------------------------------------
* The gds of the lv NMOS falls with VDS (about -100 uS/V at 290 uA), so XM6
* sinks a current quadratic in V(OUT) that sets HD2. XM7 is kept short so that
* its own gds curvature, seen from OUT with the opposite sign, cancels it.
* Do not lengthen XM7 for matching or noise: HD2 returns to -76 dBc at l=2u.
XM6    OUT   X     VSS   VSS   sg13_lv_nmos  w=640u  l=4u     ng=128  ; gm/gds 43, 80 mV over vdsat at 0.205 V, ss_cold
XM7    OUT   IB    VDD   VDD   sg13_lv_pmos  w=114u  l=0.375u ng=23   ; 290 uA, 17 times the 17 uA peak load

* ---- compensation -----------------------------------------------------------
XRZ    X     XZ    VSS   rppd                w=1u    l=20u    b=0      ; 5.3 kOhm, LHP zero near 4.6 MHz
XCC    XZ    OUT   cap_cmim                  w=68u   l=68u            ; 6.9 pF, gm1/Cc = 6.5 MHz

* ---- estimated wire loads ---------------------------------------------------
CWX    X     VSS   30f
CWD2   D2    VSS   10f
CWTAIL TAIL  VSS   20f
CWOUT  OUT   VSS   30f
CWINN  INN   VSS   10f

.ends pga_ota
