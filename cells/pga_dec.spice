*-------------------------------------------------------------------------------
* pga_dec.spice        PGA code decoder from kit standard cells
*-------------------------------------------------------------------------------
.subckt pga_dec VDD VSS G0 G1 G2 S0 S1 S2 S3 S4 S5 S6 S7
+ SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7

* ---- code literals ----------------------------------------------------------
* Each literal drives four NOR3 and four NAND3 inputs.
XIN0   GN0  G0   VDD VSS  sg13g2_inv_2
XIN1   GN1  G1   VDD VSS  sg13g2_inv_2
XIN2   GN2  G2   VDD VSS  sg13g2_inv_2
XIP0   GP0  GN0  VDD VSS  sg13g2_inv_2
XIP1   GP1  GN1  VDD VSS  sg13g2_inv_2
XIP2   GP2  GN2  VDD VSS  sg13g2_inv_2

* ---- one-hot outputs --------------------------------------------------------
* S and SB come from single gates of equal depth, so a tap switch turns on and
* off within one gate delay and INN is never left open for longer.
XS0    S0   GP0 GP1 GP2  VDD VSS  sg13g2_nor3_1
XSB0   SB0  GN0 GN1 GN2  VDD VSS  sg13g2_nand3_1
XS1    S1   GN0 GP1 GP2  VDD VSS  sg13g2_nor3_1
XSB1   SB1  GP0 GN1 GN2  VDD VSS  sg13g2_nand3_1
XS2    S2   GP0 GN1 GP2  VDD VSS  sg13g2_nor3_1
XSB2   SB2  GN0 GP1 GN2  VDD VSS  sg13g2_nand3_1
XS3    S3   GN0 GN1 GP2  VDD VSS  sg13g2_nor3_1
XSB3   SB3  GP0 GP1 GN2  VDD VSS  sg13g2_nand3_1
XS4    S4   GP0 GP1 GN2  VDD VSS  sg13g2_nor3_1
XSB4   SB4  GN0 GN1 GP2  VDD VSS  sg13g2_nand3_1
XS5    S5   GN0 GP1 GN2  VDD VSS  sg13g2_nor3_1
XSB5   SB5  GP0 GN1 GP2  VDD VSS  sg13g2_nand3_1
XS6    S6   GP0 GN1 GN2  VDD VSS  sg13g2_nor3_1
XSB6   SB6  GN0 GP1 GP2  VDD VSS  sg13g2_nand3_1
XS7    S7   GN0 GN1 GN2  VDD VSS  sg13g2_nor3_1
XSB7   SB7  GP0 GP1 GP2  VDD VSS  sg13g2_nand3_1

* ---- estimated wire loads ---------------------------------------------------
* S and SB run about 150 um to the tap switches in pga_fb.
CWS0   S0   VSS  20f
CWSB0  SB0  VSS  20f
CWS1   S1   VSS  20f
CWSB1  SB1  VSS  20f
CWS2   S2   VSS  20f
CWSB2  SB2  VSS  20f
CWS3   S3   VSS  20f
CWSB3  SB3  VSS  20f
CWS4   S4   VSS  20f
CWSB4  SB4  VSS  20f
CWS5   S5   VSS  20f
CWSB5  SB5  VSS  20f
CWS6   S6   VSS  20f
CWSB6  SB6  VSS  20f
CWS7   S7   VSS  20f
CWSB7  SB7  VSS  20f

.ends pga_dec
