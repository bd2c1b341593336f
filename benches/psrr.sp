coamic supply rejection at 217 Hz and 1 kHz
*-------------------------------------------------------------------------------
* psrr.sp               supply and signal gains at two settings
*-------------------------------------------------------------------------------
.include ../cells/preamp.spice
.include ../cells/pga.spice
.include ../cells/outinv.spice
.include ../cells/coamic_analog.spice
.include board.spice

* ---- chain and gain pins ----------------------------------------------------
Vhigh   high    0       {vdd}
Vsrc    src     0       dc 0 ac 1
Vpre20  pre20   0       {vdd}
Vg0     g0      0       {vdd}
Vg1     g1      0       {vdd}
Vg2     g2      0       {vdd}
Xboard  src pre20 g0 g1 g2 0 0  board

* Each setting gets a signal run and a supply run. The raw file holds four
* plots: 20 dB + 21 dB signal, supply, then 10 dB + 0 dB signal, supply.
.control
set filetype=ascii
let reference = @i.xboard.iref[dc]
echo reference current $&reference A
set appendwrite
save v(xboard.outp) v(xboard.outn)
foreach pin 1 0
  let level = $pin * @vhigh[dc]
  alter vpre20 dc = $&level
  alter vg0 dc = $&level
  alter vg1 dc = $&level
  alter vg2 dc = $&level
  alter vsrc acmag = 1
  alter @v.xboard.vdd[acmag] = 0
  ac dec 20 20 22k
  write psrr.raw v(xboard.outp) v(xboard.outn)
  setplot const
  alter vsrc acmag = 0
  alter @v.xboard.vdd[acmag] = 1
  ac dec 20 20 22k
  write psrr.raw v(xboard.outp) v(xboard.outn)
  setplot const
end
rusage time
.endc
.end
