coamic idle supply current with the clock running
*-------------------------------------------------------------------------------
* supply.sp             idle current with the reference, the logic and the chopper
*-------------------------------------------------------------------------------
.include ../cells/preamp.spice
.include ../cells/pga.spice
.include ../cells/outinv.spice
.include ../cells/coamic_analog.spice
.include ../cells/coamic.spice
.include board.spice

.model gain_ctl_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/flow/gain_ctl_cosim.vvp"])

* ---- idle at 20 dB + 21 dB ---------------------------------------------------
* The logic applies the request on the seventh clock after RST_N rises (90 us).
* CHOP is high from 91 us to 94.25 us, with three periods of CHOPCLK at 1 MHz
* from 91.5 us, and the post averages the two periods from the first rising
* edge with the chopper driver running. It then averages the last five clock
* periods, from 100 us, with CHOP low. CHOPCLK runs no longer, because every
* period of it costs the whole chain about 40 s of analysis at tt.
Vhigh   high    0       {vdd}
Vsrc    src     0       dc 0
Vclk    clk     0       pulse(0 {vdd} 10u 5n 5n 5u 10u)
Vrst_n  rst_n   0       pwl(0 0 25u 0 25.01u {vdd})
Vchop   chop    0       pwl(0 0 91u 0 91.005u {vdd} 94.25u {vdd} 94.255u 0)
Vchopclk chopclk 0      pwl(0 0 91.5u 0 91.505u {vdd} 92u {vdd} 92.005u 0
+                           92.5u 0 92.505u {vdd} 93u {vdd} 93.005u 0
+                           93.5u 0 93.505u {vdd} 94u {vdd} 94.005u 0)
Xboard  src high high high high clk rst_n chop chopclk  board_clocked

* Currents converge to 1 nA. Here zc_cmp does not switch (no signal), and at
* the default 1 pA the run with CHOPCLK running outlasted its time-out at tt.
.options method=gear reltol=1e-4 abstol=1e-9

* A transient, because a failed operating point would pass unseen in op.
.control
set filetype=ascii
let reference = @i.xboard.iref[dc]
echo reference current $&reference A
save v(xboard.outp) v(xboard.outn) v(xboard.ret) v(xboard.preout) v(xboard.xdut.xa.vcm)
+    v(xboard.xdut.pre20a) v(xboard.xdut.ga0) v(xboard.xdut.ga1) v(xboard.xdut.ga2)
+    v(chop) v(chopclk) i(v.xboard.vdd)
tran 0.1u 150u 0 0.1u
write supply.raw all
rusage time
.endc
.end
