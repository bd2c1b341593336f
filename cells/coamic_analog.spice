*-------------------------------------------------------------------------------
* coamic_analog.spice   preamplifier, PGA, output stage and zero-crossing comparator
*-------------------------------------------------------------------------------
* The analog level of coamic. PRE20A and GA0 to GA2 are the applied code from the
* gain-control logic's registers. ZC reports the crossings of OUTN through VCM.
* CHOP selects the low-noise mode, and CHOPCLK is its chopper clock.

.subckt coamic_analog VDD VSS IREF IN RET PREOUT PGAIN OUTN OUTP VCMF
+ PRE20A GA0 GA1 GA2 ZC CHOP CHOPCLK

* ---- references -------------------------------------------------------------
Xbias  VDD VSS IREF IB_PRE IB_PGA IB_OUT IB_VCM IB_ZC  bias
Xvcm   VDD VSS IB_VCM VCMF VCM VCM                     vcm_buf

* ---- signal path ------------------------------------------------------------
* pre_ota's choppers take PH1 and PH2 from chop_drv below.
Xpre   VDD VSS IB_PRE IN RET VCM PRE20A PREOUT PH1 PH2 preamp
Xpga   VDD VSS IB_PGA PGAIN VCM GA0 GA1 GA2 OUTN       pga
Xout   VDD VSS IB_OUT OUTN VCM OUTP                    outinv

* ---- zero crossings -----------------------------------------------------------
* OUTN crosses VCM with the PGAIN crossing, at up to 11 times its swing.
* INN is on VCMF, which C_VCM holds, rather than on VCM. The gate charge of the
* pair's INN side changes with OUTN as the pair steers, and on VCM, a follower
* output of about 2 kOhm, it made harmonics that reach the output at twice the
* PGA gain (doc/design_failures.rst). The follower's offset, -0.4 mV to +1.0 mV
* over the corners, now adds to the comparator's trip points.
Xzc    VDD VSS IB_ZC OUTN VCMF ZC                      zc_cmp

* ---- chopper phases -----------------------------------------------------------
* With CHOP low PH1 rests high and PH2 low, the switches static, and the chain
* is the plain one.
Xchop  VDD VSS CHOP CHOPCLK PH1 PH2                    chop_drv
* The operating point starts from the resting phase. From ngspice's start at
* 0 V both phases are low and every switch of pre_ota is off. The nodeset is
* only a first guess: the solution is the one with CHOP low either way
* (doc/design_failures.rst, 9.6).
.nodeset v(PH1)=1.2 v(PH2)=0

* ---- estimated wire loads ---------------------------------------------------
* VCM and the bias lines run across the whole chain.
CWVCM   VCM     VSS  200f
CWPRE   IB_PRE  VSS  50f
CWPGA   IB_PGA  VSS  50f
CWOUT   IB_OUT  VSS  50f
CWVB    IB_VCM  VSS  50f
CWZC    IB_ZC   VSS  50f
CWZCN   VCMF    VSS  50f
* PH1 and PH2 run about 200 um to the preamp's switches.
CWPH1   PH1     VSS  40f
CWPH2   PH2     VSS  40f

.ends coamic_analog
