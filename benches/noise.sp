coamic input-referred noise at 20 dB + 21 dB
*-------------------------------------------------------------------------------
* noise.sp              chain noise at the highest gain
*-------------------------------------------------------------------------------
.include ../cells/preamp.spice
.include ../cells/pga.spice
.include ../cells/outinv.spice
.include ../cells/coamic_analog.spice
.include board.spice

* ---- 20 dB + 21 dB ----------------------------------------------------------
Vhigh   high    0       {vdd}
Vsrc    src     0       dc 0 ac 1
Xboard  src high high high high 0 0  board

* The source resistor is noisy=0, so the figure excludes its noise.
.control
set filetype=ascii
let reference = @i.xboard.iref[dc]
echo reference current $&reference A
noise v(xboard.outp,xboard.outn) vsrc dec 40 20 25k 1
write noise.raw noise1.all noise2.all
rusage time
.endc
.end
