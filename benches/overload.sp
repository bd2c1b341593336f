coamic recovery from overload with the logic acting
*-------------------------------------------------------------------------------
* overload.sp           20 dB over full scale, then -40 dBFS, at 20 dB + 21 dB
*-------------------------------------------------------------------------------
.include ../cells/preamp.spice
.include ../cells/pga.spice
.include ../cells/outinv.spice
.include ../cells/coamic_analog.spice
.include ../cells/coamic.spice
.include board.spice

.model gain_ctl_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/flow/gain_ctl_cosim.vvp"])

* ---- tone -------------------------------------------------------------------
* Full scale is 0.4 V peak differential at the nominal 47.02 dB. The tone
* starts at a zero at 0.3 ms, once the logic has applied the request, runs
* three periods 20 dB above full scale and then stays at -40 dBFS to the end.
* The post takes the DC before the tone from the 0.1 ms before it.
.param tone = 1k
.param full = {0.4 / pwr(10, 47.0206 / 20)}
.param onset = 0.3m
.param overload_end = {onset + 3 / tone}
Bsrc    src     0       v = (time < {onset} ? 0 : time < {overload_end} ? {10 * full} : {0.01 * full})
+                           * sin(2 * pi * {tone} * (time - {onset}))

* ---- clock, reset and requests ----------------------------------------------------
* RST_N rises midway between two rising clock edges, and every request pin is
* high throughout, so the logic applies 20 dB + 21 dB on the seventh clock (90 us).
Vhigh   high    0       {vdd}
Vclk    clk     0       pulse(0 {vdd} 10u 5n 5n 5u 10u)
Vrst_n  rst_n   0       pwl(0 0 25u 0 25.01u {vdd})
Xboard  src high high high high clk rst_n 0 0  board_clocked

* Options as in the chain bench, for the reasons given there.
.options method=gear reltol=1e-4 pivrel=1e-2 abstol=1e-9

* ---- 6.3 ms at steps of at most 1 us -------------------------------------------
* The chain bench's steps. Every clock edge costs the whole chain a burst of
* short steps, about 170 s of analysis a millisecond at tt, so the record ends
* 3 ms after the overload. The DC takes far longer to return, which the run
* with the code held shows.
.control
set filetype=ascii
let reference = @i.xboard.iref[dc]
echo reference current $&reference A
save v(src) v(clk) v(xboard.outp) v(xboard.outn) v(xboard.ret) v(xboard.preout)
+    v(xboard.pgain) v(xboard.xdut.xa.vcm) v(xboard.xdut.zc) v(xboard.xdut.pre20a)
+    v(xboard.xdut.ga0) v(xboard.xdut.ga1) v(xboard.xdut.ga2)
tran 1u 6.3m 0 1u
write overload.raw all
rusage time
.endc
.end
