*-------------------------------------------------------------------------------
* board.spice           supply, board parts and ADC load of one chain
*-------------------------------------------------------------------------------
* board holds the code at the analog level's PRE20A and GA inputs, as if the
* logic's registers held it, with no clock, and leaves ZC open. board_clocked
* carries the top cell, whose logic applies the pins' requests from CLK. Both
* take CHOP and CHOPCLK through 1 kOhm, as the other logic pins.

* A corner may set iref. Its .param follows the deck, so it overrides this one.
.param iref = 10u

* In a transient the supply and the reference current start at vdd_start times
* their values and ramp up in 10 us. Only the start-up testbench starts them
* below. The operating point of .ac and .noise takes the dc values.
.param vdd_start = 1

* ---- microphone, board parts, ADC load and pin traces -------------------------
.subckt board_parts SRC IN RET PREOUT PGAIN VCMF OUTN OUTP
+ PRE20 G0 G1 G2 PRE20_PIN G0_PIN G1_PIN G2_PIN

Rsrc    SRC     srcr    200     noisy=0
Cin     srcr    IN      4.7u
Cret    RET     0       47u
Cpga    PREOUT  PGAIN   10u
Cvcm    VCMF    0       1u

Radc    OUTP    OUTN    40k
Cadcp   OUTP    0       10p
Cadcn   OUTN    0       10p

Rpre20  PRE20   PRE20_PIN  1k
Rg0     G0      G0_PIN     1k
Rg1     G1      G1_PIN     1k
Rg2     G2      G2_PIN     1k

.ends board_parts

* ---- chain with the code held -------------------------------------------------
.subckt board SRC PRE20 G0 G1 G2 CHOP CHOPCLK

Vdd     vdd     0       dc {vdd} pwl(0 {vdd * vdd_start} 10u {vdd})
Iref    vdd     iref    dc {iref} pwl(0 {iref * vdd_start} 10u {iref})

* The reference's own output capacitance. Without it the start-up transient
* stopped on a time step too small at the reference node.
Ciref   iref    0       1p

Xparts  SRC in ret preout pgain vcmf outn outp PRE20 G0 G1 G2 pre20 g0 g1 g2
+       board_parts
Rchop   CHOP    chop    1k
Rchopclk CHOPCLK chopclk 1k
Xdut    vdd 0 iref in ret preout pgain outn outp vcmf pre20 g0 g1 g2 zc
+       chop chopclk  coamic_analog

.ends board

* ---- top cell with the logic acting --------------------------------------------
.subckt board_clocked SRC PRE20 G0 G1 G2 CLK RST_N CHOP CHOPCLK

Vdd     vdd     0       dc {vdd} pwl(0 {vdd * vdd_start} 10u {vdd})
Iref    vdd     iref    dc {iref} pwl(0 {iref * vdd_start} 10u {iref})
Ciref   iref    0       1p

Xparts  SRC in ret preout pgain vcmf outn outp PRE20 G0 G1 G2 pre20 g0 g1 g2
+       board_parts
Rclk    CLK     clk     1k
Rrst_n  RST_N   rst_n   1k
Rchop   CHOP    chop    1k
Rchopclk CHOPCLK chopclk 1k
Xdut    vdd 0 iref in ret preout pgain outn outp vcmf pre20 g0 g1 g2 clk rst_n
+       chop chopclk  coamic

.ends board_clocked
