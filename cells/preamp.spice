*-------------------------------------------------------------------------------
* preamp.spice         non-inverting preamp, 10 dB or 20 dB
*-------------------------------------------------------------------------------
.subckt preamp VDD VSS IB IN RET VCM PRE20 OUT PH1 PH2

Xota  VDD VSS IB IN INN OUT PH1 PH2      pre_ota
Xfb   VDD VSS OUT RET INN PRE20 IN VCM   pre_fb

* ---- estimated wire loads ---------------------------------------------------
* The nets of this level are loaded inside its leaves.

.ends preamp
