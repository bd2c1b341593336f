*-------------------------------------------------------------------------------
* board.spice           supply, board parts and ADC load of one chain
*-------------------------------------------------------------------------------
* The gain pins PRE20 G0 G1 G2 are driven by the bench at logic levels and hold
* the applied code at the analog level's PRE20A and GA inputs, as if the logic's
* registers held it, with no clock. ZC is left open.

* A corner may set iref. Its .param follows the deck, so it overrides this one.
.param iref = 10u

* In a transient the supply and the reference current start at vdd_start times
* their values and ramp up in 10 us. Only the start-up testbench starts them
* below. The operating point of .ac and .noise takes the dc values.
.param vdd_start = 1

.subckt board SRC PRE20 G0 G1 G2

* ---- supply and reference ---------------------------------------------------
Vdd     vdd     0       dc {vdd} pwl(0 {vdd * vdd_start} 10u {vdd})
Iref    vdd     iref    dc {iref} pwl(0 {iref * vdd_start} 10u {iref})

* The reference's own output capacitance. Without it the start-up transient
* stopped on a time step too small at the reference node.
Ciref   iref    0       1p

* ---- microphone and board parts ---------------------------------------------
Rsrc    SRC     srcr    200     noisy=0
Cin     srcr    in      4.7u
Cret    ret     0       47u
Cpga    preout  pgain   10u
Cvcm    vcmf    0       1u

* ---- gain pin traces --------------------------------------------------------
Rpre20  PRE20   pre20   1k
Rg0     G0      g0      1k
Rg1     G1      g1      1k
Rg2     G2      g2      1k

* ---- chain ------------------------------------------------------------------
Xdut    vdd 0 iref in ret preout pgain outn outp vcmf pre20 g0 g1 g2 zc  coamic_analog

* ---- ADC load ---------------------------------------------------------------
Radc    outp    outn    40k
Cadcp   outp    0       10p
Cadcn   outn    0       10p

.ends board
