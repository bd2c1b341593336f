*-------------------------------------------------------------------------------
* pga.spice            inverting PGA, 0 dB to 21 dB in 3 dB steps
*-------------------------------------------------------------------------------
.subckt pga VDD VSS IB IN VCM G0 G1 G2 OUT

Xota   VDD VSS IB VCM INN OUT                            pga_ota
Xfb    VDD VSS IN OUT INN S0 S1 S2 S3 S4 S5 S6 S7
+      SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7                   pga_fb
Xdec   VDD VSS G0 G1 G2 S0 S1 S2 S3 S4 S5 S6 S7
+      SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7                   pga_dec

* ---- estimated wire loads ---------------------------------------------------
* The nets of this level are loaded inside its leaves.

.ends pga
