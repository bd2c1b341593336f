coamic THD at 1 kHz and 0.8 Vpp at the highest gain
*-------------------------------------------------------------------------------
* thd.sp                chain distortion at 20 dB + 21 dB
*-------------------------------------------------------------------------------
.include ../cells/preamp.spice
.include ../cells/pga.spice
.include ../cells/outinv.spice
.include ../cells/coamic_analog.spice
.include board.spice

* ---- 0.4 V peak differential at the nominal 47.02 dB ------------------------
.param amplitude = {0.4 / pwr(10, 47.0206 / 20)}
Vhigh   high    0       {vdd}
Vsrc    src     0       dc 0 sin(0 {amplitude} 1k)
Xboard  src high high high high 0 0  board

* A larger pivrel keeps the sparse solver off tiny pivots. One ss_hot mismatch
* sample otherwise met a singular matrix in the operating point, and the pivot
* order left by its gmin stepping made every transient step 100 times slower.
* The default 1 pA current tolerance stays wherever zc_cmp switches: at 1 nA it
* also floored the time step's error test on zc_cmp's few-fF nodes, so each
* of its edges was crossed in one 1 us step, and at some edges the run stopped
* on a time step too small (doc/design_failures.rst, 9.6).
.options method=gear reltol=1e-4 pivrel=1e-2

* Five periods, of which the post keeps the last four.
.control
set filetype=ascii
let reference = @i.xboard.iref[dc]
echo reference current $&reference A
save v(xboard.outp) v(xboard.outn) v(xboard.ret) v(xboard.preout) v(xboard.xdut.vcm)
tran 1u 5m 0 1u
write thd.raw all
rusage time
.endc
.end
