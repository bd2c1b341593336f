*-------------------------------------------------------------------------------
* coamic.spice          whole preamplifier and PGA chain
*-------------------------------------------------------------------------------

.subckt coamic VDD VSS IREF IN RET PREOUT PGAIN OUTN OUTP VCMF PRE20 G0 G1 G2

* ---- references -------------------------------------------------------------
Xbias  VDD VSS IREF IB_PRE IB_PGA IB_OUT IB_VCM IB_ZC  bias
Xvcm   VDD VSS IB_VCM VCMF VCM VCM                     vcm_buf

* ---- signal path ------------------------------------------------------------
Xpre   VDD VSS IB_PRE IN RET VCM PRE20 PREOUT          preamp
Xpga   VDD VSS IB_PGA PGAIN VCM G0 G1 G2 OUTN          pga
Xout   VDD VSS IB_OUT OUTN VCM OUTP                    outinv

* ---- estimated wire loads ---------------------------------------------------
* VCM and the bias lines run across the whole chain.
CWVCM   VCM     VSS  200f
CWPRE   IB_PRE  VSS  50f
CWPGA   IB_PGA  VSS  50f
CWOUT   IB_OUT  VSS  50f
CWVB    IB_VCM  VSS  50f

.ends coamic
