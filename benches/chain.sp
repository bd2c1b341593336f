coamic gain change during a 1 kHz tone
*-------------------------------------------------------------------------------
* chain.sp              10 dB + 21 dB to 20 dB + 12 dB at 1.5 ms
*-------------------------------------------------------------------------------
.include ../cells/preamp.spice
.include ../cells/pga.spice
.include ../cells/outinv.spice
.include ../cells/coamic_analog.spice
.include board.spice

* ---- tone at 0.4 Vpp differential before the change -------------------------
.param amplitude = {0.2 / pwr(10, 37.0206 / 20)}
Vsrc    src     0       dc 0 sin(0 {amplitude} 1k)

* ---- gain pins --------------------------------------------------------------
* PRE20 rises as G falls from 7 to 4 on the same edge, a 1 dB step up in all.
.param edge = 1.5m
Vpre20  pre20   0       pwl(0 0 {edge} 0 {edge + 10n} {vdd})
Vg0     g0      0       pwl(0 {vdd} {edge} {vdd} {edge + 10n} 0)
Vg1     g1      0       pwl(0 {vdd} {edge} {vdd} {edge + 10n} 0)
Vg2     g2      0       {vdd}
Xboard  src pre20 g0 g1 g2  board

* The extracted preamp's supply branch fails to converge at the first steps
* under the default 1 pA current tolerance, so currents converge to 1 nA.
.options method=gear reltol=1e-4 abstol=1e-9

.control
set filetype=ascii
let reference = @i.xboard.iref[dc]
echo reference current $&reference A
save v(xboard.outp) v(xboard.outn) v(xboard.ret) v(xboard.preout) v(xboard.xdut.vcm)
tran 1u 3m 0 1u
write chain.raw all
rusage time
.endc
.end
