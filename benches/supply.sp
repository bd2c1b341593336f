coamic idle supply current
*-------------------------------------------------------------------------------
* supply.sp             idle current with the reference
*-------------------------------------------------------------------------------
.include ../cells/preamp.spice
.include ../cells/pga.spice
.include ../cells/outinv.spice
.include ../cells/coamic_analog.spice
.include board.spice

* ---- idle at 20 dB + 21 dB ---------------------------------------------------
Vhigh   high    0       {vdd}
Vsrc    src     0       dc 0
Xboard  src high high high high  board

* The extracted preamp's supply branch fails to converge at the first steps
* under the default 1 pA current tolerance, so currents converge to 1 nA.
.options method=gear reltol=1e-4 abstol=1e-9

* A short transient, because a failed operating point would pass unseen in op.
.control
set filetype=ascii
let reference = @i.xboard.iref[dc]
echo reference current $&reference A
save v(xboard.outp) v(xboard.outn) v(xboard.ret) v(xboard.preout) v(xboard.xdut.vcm) i(v.xboard.vdd)
tran 0.1u 50u 0 0.1u
write supply.raw all
rusage time
.endc
.end
