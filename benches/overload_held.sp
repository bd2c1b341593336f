coamic recovery from overload with the code held
*-------------------------------------------------------------------------------
* overload_held.sp      20 dB over full scale, then -40 dBFS, at 20 dB + 21 dB
*-------------------------------------------------------------------------------
.include ../cells/preamp.spice
.include ../cells/pga.spice
.include ../cells/outinv.spice
.include ../cells/coamic_analog.spice
.include board.spice

* ---- tone -------------------------------------------------------------------
* Full scale is 0.4 V peak differential at the nominal 47.02 dB. After 0.2 ms
* of quiet the tone starts at a zero, runs three periods 20 dB above full scale
* and then stays at -40 dBFS to the end. The post takes the DC before the tone
* from the quiet.
.param tone = 1k
.param full = {0.4 / pwr(10, 47.0206 / 20)}
.param onset = 0.2m
.param overload_end = {onset + 3 / tone}
Vhigh   high    0       {vdd}
Bsrc    src     0       v = (time < {onset} ? 0 : time < {overload_end} ? {10 * full} : {0.01 * full})
+                           * sin(2 * pi * {tone} * (time - {onset}))
Xboard  src high high high high 0 0  board

* Options as in the thd bench, for the reasons given there.
.options method=gear reltol=1e-4 pivrel=1e-2

* ---- 153.2 ms at steps of at most 5 us ------------------------------------------
* The DC on C_PGA returns over tens of milliseconds, so the record runs 150 ms
* after the overload, and steps of at most 5 us (200 a period) keep it near
* 20 minutes at tt. With 10 us steps the run stopped on a time step too small as
* the PGA came out of clipping.
*
* zc_cmp is held off the -40 dBFS tone by 10 mV of threshold shift on its INP
* device. Its first switching in that tone, as the DC returns, stopped every run
* on a time step too small, also with 1 us steps (doc/design_failures.rst, 9.4).
* ZC is open on this board, so the comparator's state bears on no figure.
.control
set filetype=ascii
let reference = @i.xboard.iref[dc]
echo reference current $&reference A
alter @n.xboard.xdut.xzc.xm2.nsg13_lv_pmos[delvto] = -10m
let shift = @n.xboard.xdut.xzc.xm2.nsg13_lv_pmos[delvto]
echo zc_cmp INP threshold shift $&shift V
save v(src) v(xboard.outp) v(xboard.outn) v(xboard.ret) v(xboard.preout) v(xboard.pgain)
+    v(xboard.xdut.vcm) v(xboard.zc)
tran 1u 153.2m 0 5u
write overload_held.raw all
rusage time
.endc
.end
