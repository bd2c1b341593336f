coamic THD at 1 kHz and 0.8 Vpp at the lowest and highest gain
*-------------------------------------------------------------------------------
* thd_1khz.sp           chain distortion at 10 dB + 0 dB and 20 dB + 21 dB
*-------------------------------------------------------------------------------
.include ../cells/preamp.spice
.include ../cells/pga.spice
.include ../cells/outinv.spice
.include ../cells/coamic_analog.spice
.include board.spice

* ---- chain and gain pins ----------------------------------------------------
Vhigh   high    0       {vdd}
Vsrc    src     0       dc 0 sin(0 0 1k)
Vpre20  pre20   0       0
Vg0     g0      0       0
Vg1     g1      0       0
Vg2     g2      0       0
Xboard  src pre20 g0 g1 g2 0 0  board

* Options as in the thd bench, for the reasons given there.
.options method=gear reltol=1e-4 pivrel=1e-2

* ---- one transient a setting --------------------------------------------------
* The source gives 0.4 V peak differential at the nominal gain, 47.02 dB with
* every pin high and 16.02 dB with every pin low. The raw file holds one plot a
* setting, highest gain first, and the post keeps the last four of five periods.
.control
set filetype=ascii
let reference = @i.xboard.iref[dc]
echo reference current $&reference A
set appendwrite
save v(xboard.outp) v(xboard.outn) v(xboard.ret) v(xboard.preout) v(xboard.xdut.vcm)
foreach pin 1 0
  let level = $pin * @vhigh[dc]
  alter vpre20 dc = $&level
  alter vg0 dc = $&level
  alter vg1 dc = $&level
  alter vg2 dc = $&level
  let amplitude = 0.4 / 10^((16.0206 + 31 * $pin) / 20)
  alter @vsrc[sin] = [ 0 $&amplitude 1k ]
  tran 1u 5m 0 1u
  write thd_1khz.raw v(xboard.outp) v(xboard.outn) v(xboard.ret) v(xboard.preout) v(xboard.xdut.vcm)
  setplot const
end
rusage time
.endc
.end
