coamic start-up from power-up
*-------------------------------------------------------------------------------
* startup.sp            supply ramp to settled outputs
*-------------------------------------------------------------------------------
.include ../cells/preamp.spice
.include ../cells/pga.spice
.include ../cells/outinv.spice
.include ../cells/coamic_analog.spice
.include board.spice

* ---- supply ramp, 20 dB + 21 dB ----------------------------------------------
* The supply starts at zero, so every board capacitor starts empty.
.param vdd_start = 0
Vhigh   high    0       pwl(0 0 10u {vdd})
Vsrc    src     0       dc 0
Xboard  src high high high high 0 0  board

* Gear stopped at ff_hot with a time step too small on the reference node near
* 0.4 s, where the preamp leaves its rail. Trapezoidal integration runs through,
* with steps of at most 1 ms: at 5 ms it stopped the same way at 0.52 s.
* The default 1 pA current tolerance, as in the thd bench: at 1 nA the run at
* ss_cold stopped at 4 us, reported at the reference node.
.options method=trap reltol=1e-4 rshunt=1e12

.control
set filetype=ascii
save v(xboard.outp) v(xboard.outn) v(xboard.ret) v(xboard.preout) v(xboard.xdut.vcm) v(xboard.vdd)
tran 100u 4 0 1m
write startup.raw all
rusage time
.endc
.end
