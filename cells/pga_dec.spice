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

.ends pga_dec
