*-------------------------------------------------------------------------------
* coamic.spice          top cell: analog chain and gain-control logic
*-------------------------------------------------------------------------------
* The host requests a gain on PRE20 and G0 to G2. gain_ctl applies the request on
* one CLK edge at the next zero crossing that ZC reports, or after 20 ms, and
* resets to 10 dB + 0 dB while RST_N is low (doc/gain_control.rst).

.subckt coamic VDD VSS IREF IN RET PREOUT PGAIN OUTN OUTP VCMF
+ PRE20 G0 G1 G2 CLK RST_N CHOP CHOPCLK

Xa     VDD VSS IREF IN RET PREOUT PGAIN OUTN OUTP VCMF
+      PRE20A GA0 GA1 GA2 ZC CHOP CHOPCLK               coamic_analog
Xctl   VDD VSS CLK RST_N ZC PRE20 G0 G1 G2
+      PRE20A GA0 GA1 GA2                               gain_ctl

* ---- estimated wire loads ---------------------------------------------------
* The applied code runs about 300 um to the preamp's tap switches and to
* pga_dec, ZC about 100 um from zc_cmp (counted in zc_cmp).
CWPRE20A  PRE20A  VSS  40f
CWGA0     GA0     VSS  40f
CWGA1     GA1     VSS  40f
CWGA2     GA2     VSS  40f

.ends coamic
