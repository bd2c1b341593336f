*-------------------------------------------------------------------------------
* pga_ota.spice        PGA two-stage Miller op-amp
*-------------------------------------------------------------------------------
.subckt pga_ota VDD VSS IB INP INN OUT

* ---- bias -------------------------------------------------------------------
XMB    IB    IB    VDD   VDD   sg13_lv_pmos  w=16u   l=2u     ng=2    ; 10 uA diode, 5 uA a finger
XMT    TAIL  IB    VDD   VDD   sg13_lv_pmos  w=32u   l=2u     ng=4    ; 20 uA, 119 mV over vdsat at ss_cold
XMBB   BN    IB    VDD   VDD   sg13_lv_pmos  w=8u    l=2u     ng=1    ; 5 uA, one finger of XMB
XMBD   BN    BN    VSS   VSS   sg13_lv_nmos  w=5u    l=8u     ng=5    ; bleed reference, 1 uA a finger

* ---- input pair -------------------------------------------------------------
* Short wide devices give the least flicker noise for the INN capacitance.
XM1    F1    INP   TAIL  TAIL  sg13_lv_pmos  w=320u  l=1u     ng=32   ; 320 um2 at 10 uA (allocation: 228 um2 at 16.3 uA)
XM2    F2    INN   TAIL  TAIL  sg13_lv_pmos  w=320u  l=1u     ng=32   ; gm/ID 28, 0.93 pF into INN at tt
* The pair runs 39 % under the allocated current, at gm/ID 28 instead of 20,
* with 0.93 pF of the 1 pF bound on INN. At the chain input the noise bench
* (schematic) gives pga_ota 3.75e-13 V2 at tt and 4.98e-13 V2 at ss_hot, against
* 4.85e-13 V2 and 6.41e-13 V2 allocated. The allocation does not count the
* bleed sinks, whose noise is in these figures.

* ---- current bleed ----------------------------------------------------------
* The lv NMOS keeps a gds of about 0.3 uS per uA even at l=8u, and X sits at
* the gate voltage of XM6, too low for an NMOS cascode at ff_hot. XMS1 and XMS2
* therefore take 7 uA of each input current at F1 and F2, and only about
* 2.7 uA passes the PMOS cascodes into the mirror, whose gds then sets a
* first-stage gain of 47 dB to 51 dB.
* The bleed must stay below the input-device current (7/5 of XMBB against half
* of XMT); a larger ratio starves the mirror and opens the loop.
XMS1   F1    BN    VSS   VSS   sg13_lv_nmos  w=7u    l=8u     ng=7    ; 7.2 uA, gm/ID 8.5 for low noise
XMS2   F2    BN    VSS   VSS   sg13_lv_nmos  w=7u    l=8u     ng=7

* ---- cascodes ---------------------------------------------------------------
* XM2's gate-drain overlap sees the gain from INN to F2, gm2 over the gm of
* XMC2. Weak inversion at 2.7 uA holds that gain to 4 and INN to 0.95 pF.
XMC1   X     VG    F1    F1    sg13_lv_pmos  w=64u   l=1u     ng=8    ; gm/ID 27, VSD 0.25 V at ss_hot
XMC2   D2    VG    F2    F2    sg13_lv_pmos  w=64u   l=1u     ng=8

* ---- cascode gate -----------------------------------------------------------
* VG is VDD/5, 0.19 V to 0.23 V below VCM, which leaves XM1 and XMC1 each
* 0.17 V or more at every corner. Keep the divider in rppd, because one of
* rhigh stalled the operating point of a mismatch sample in source stepping.
XRG0   VDD   VG4   VSS   rppd                w=0.5u  l=230u   b=0      ; 2 uA at tt
XRG1   VG4   VG3   VSS   rppd                w=0.5u  l=230u   b=0
XRG2   VG3   VG2   VSS   rppd                w=0.5u  l=230u   b=0
XRG3   VG2   VG    VSS   rppd                w=0.5u  l=230u   b=0
XRG4   VG    VSS   VSS   rppd                w=0.5u  l=230u   b=0

* ---- mirror load ------------------------------------------------------------
XM3    X     D2    VSS   VSS   sg13_lv_nmos  w=8u    l=8u     ng=1    ; 0.85 uS at 2.7 uA, VGS within 25 mV of X
XM4    D2    D2    VSS   VSS   sg13_lv_nmos  w=8u    l=8u     ng=1

* ---- output stage -----------------------------------------------------------
XM6    OUT   X     VSS   VSS   sg13_lv_nmos  w=640u  l=4u     ng=128  ; gm/gds 43, 80 mV over vdsat at 0.205 V, ss_cold
XM7    OUT   IB    VDD   VDD   sg13_lv_pmos  w=464u  l=2u     ng=58   ; 290 uA, 17 times the 17 uA peak load

* ---- compensation -----------------------------------------------------------
XRZ    X     XZ    VSS   rppd                w=1u    l=20u    b=0      ; 5.3 kOhm, LHP zero near 3.6 MHz
* With 6.9 pF the PGA at code 0 kept only 58.4 deg of phase margin at ss,
* -20 C and MIM bcs, crossing at 3.3 MHz. 8.4 pF, the kit's largest MIM
* device, gives 67.4 deg there and keeps 22.5 dB of loop gain at 20 kHz at
* code 7 and ss_hot.
XCC    XZ    OUT   cap_cmim                  w=75u   l=75u            ; 8.4 pF, gm1/Cc = 5.3 MHz

* ---- estimated wire loads ---------------------------------------------------
CWX    X     VSS   30f
CWD2   D2    VSS   10f
CWF1   F1    VSS   20f
CWF2   F2    VSS   20f
CWBN   BN    VSS   10f
CWVG   VG    VSS   20f
CWTAIL TAIL  VSS   20f
CWOUT  OUT   VSS   30f
CWINN  INN   VSS   10f

.ends pga_ota
