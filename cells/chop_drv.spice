*-------------------------------------------------------------------------------
* chop_drv.spice       two-phase non-overlapping chopper driver
*-------------------------------------------------------------------------------
* PH1 is high while CHOPCLK is low or CHOP is low, PH2 while both are high. Each
* phase is commanded by its own node (on1, on2), a gate that holds its state
* between two conditions. A phase is commanded on only when the other phase's
* node is low and that phase, read at its output buffer's input, is off.
* It is commanded off only once its own phase has been read on, so a pulse
* that has started down a buffer chain always finishes and can never be hidden
* from the other side. A request that reverses mid-transition (CHOP changing
* near a CHOPCLK edge) therefore ends in a whole, non-overlapping phase.

.subckt chop_drv VDD VSS CHOP CHOPCLK PH1 PH2

* ---- inputs -------------------------------------------------------------------
XCK1N  clkb   CHOPCLK  VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ pin through 1 kOhm, 3 fF of gate
XCK1P  clkb   CHOPCLK  VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XCK2N  clk    clkb     VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XCK2P  clk    clkb     VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XEN1N  enb    CHOP     VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XEN1P  enb    CHOP     VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XEN2N  en     enb      VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XEN2P  en     enb      VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ---- requests -----------------------------------------------------------------
* want1 high asks for PH1, want2 high for PH2.
XW1N1  want1  clk      w1x   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ NAND of clk and en
XW1N2  w1x    en       VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XW1P1  want1  clk      VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XW1P2  want1  en       VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XW2N   want2  want1    VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XW2P   want2  want1    VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ---- phase 1 command ----------------------------------------------------------
* Set: want2, on2 and sense2 all low. Clear: want2 and sense1 high. Each hold
* path is cut while the opposite condition is asserted, so no device fights
* another and on1 is driven at every moment.
XS1P1  on1u1  want2    VDD   VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ three in series
XS1P2  on1u2  on2      on1u1 VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XS1P3  on1    sense2   on1u2 VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XC1N1  on1    want2    on1d  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XC1N2  on1d   sense1   VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XH1P1  on1h   want2    VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ hold high unless clearing
XH1P2  on1h   sense1   VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XH1P3  on1    on1b     on1h  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XH1N3  on1    on1b     on1l  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ hold low unless setting
XH1N1  on1l   want2    VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XH1N2  on1l   on2      VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XH1N4  on1l   sense2   VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* ---- phase 2 command ----------------------------------------------------------
XS2P1  on2u1  want1    VDD   VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XS2P2  on2u2  on1      on2u1 VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XS2P3  on2    sense1   on2u2 VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XC2N1  on2    want1    on2d  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XC2N2  on2d   sense2   VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XH2P1  on2h   want1    VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XH2P2  on2h   sense2   VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XH2P3  on2    on2b     on2h  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XH2N3  on2    on2b     on2l  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XH2N1  on2l   want1    VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XH2N2  on2l   on1      VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XH2N4  on2l   sense1   VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* ---- phase 1 delay and buffer ---------------------------------------------------
* The RC sets most of the non-overlap gap, about 0.69 RC, and varies only with
* the passives' corners: 50 kOhm and 0.27 pF give 9.3 ns typical and about 7.5 ns
* with both at bcs. It also swallows any pulse on on1 much shorter than that.
XD1N   on1b   on1      VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XD1P   on1b   on1      VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XR1    on1b   on1r     VSS   rppd          w=1u    l=194u  b=0     $ 50 kOhm
XCD1   on1r   VSS      cap_cmim            w=13.5u l=13.5u         $ 0.27 pF
XB1AN  on1c   on1r     VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ small: crowbar current on the slow ramp
XB1AP  on1c   on1r     VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XB1BN  on1d2  on1c     VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ fanout 3
XB1BP  on1d2  on1c     VDD   VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XB1CN  PH1    on1d2    VSS   VSS  sg13_lv_nmos  w=4u    l=0.13u  ng=2   $ 2 pF of switch gates in 2 ns to 3 ns at ss_cold
XB1CP  PH1    on1d2    VDD   VDD  sg13_lv_pmos  w=8u    l=0.13u  ng=4

* ---- phase 2 delay and buffer ---------------------------------------------------
XD2N   on2b   on2      VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XD2P   on2b   on2      VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XR2    on2b   on2r     VSS   rppd          w=1u    l=194u  b=0
XCD2   on2r   VSS      cap_cmim            w=13.5u l=13.5u
XB2AN  on2c   on2r     VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XB2AP  on2c   on2r     VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XB2BN  on2d2  on2c     VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XB2BP  on2d2  on2c     VDD   VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XB2CN  PH2    on2d2    VSS   VSS  sg13_lv_nmos  w=4u    l=0.13u  ng=2
XB2CP  PH2    on2d2    VDD   VDD  sg13_lv_pmos  w=8u    l=0.13u  ng=4

* ---- output sense ---------------------------------------------------------------
* Each phase is sensed at the input of its output buffer (on1d2, on2d2), one
* inverter a phase, a single bit read by both command gates. Sensed at PH1 and
* PH2 themselves, the loop through the switches' gates left the chain's
* operating point unfound at ss_cold (doc/design_failures.rst, 9.6). The output
* buffer turns within about 1 ns of its input, well inside the RC gap.
XT1N   sense1 on1d2    VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ sense1 high while PH1 is commanded high
XT1P   sense1 on1d2    VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XT2N   sense2 on2d2    VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XT2P   sense2 on2d2    VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ---- estimated wire loads ---------------------------------------------------
* CHOP and CHOPCLK run about 100 um from their pins. The sense wires run from
* each output buffer's input back across the cell to both command gates.
CWCHOP   CHOP     VSS  15f
CWCLK    CHOPCLK  VSS  15f
CWON1    on1      VSS  3f
CWON2    on2      VSS  3f
CWSN1    sense1   VSS  5f
CWSN2    sense2   VSS  5f
CWW1     want1    VSS  2f
CWW2     want2    VSS  2f

.ends chop_drv
