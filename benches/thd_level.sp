coamic THD at 1 kHz against output level at the highest gain
*-------------------------------------------------------------------------------
* thd_level.sp          chain distortion at six output levels
*-------------------------------------------------------------------------------
.include ../cells/preamp.spice
.include ../cells/pga.spice
.include ../cells/outinv.spice
.include ../cells/coamic_analog.spice
.include board.spice

* ---- 20 dB + 21 dB, source stepped by alter -----------------------------------
.param gain = {pwr(10, 47.0206 / 20)}
Vhigh   high    0       {vdd}
Vsrc    src     0       dc 0 sin(0 {0.05 / gain} 1k)
Xboard  src high high high high 0 0  board

* Options as in the thd bench, for the reasons given there. Tighter tolerances
* (reltol=1e-6, vntol=1e-8) gave the same figures at 0.1 Vpp.
* With zc_cmp in the chain the runs stopped on a time step too small at the
* reference node near a crossing, at 1.2 Vpp with 1 us steps, and at 0.1 Vpp
* also with the 1 TOhm shunt on every node. Steps of 0.5 us run through.
.options method=gear reltol=1e-4 pivrel=1e-2 rshunt=1e12

* One transient a level, 0.1 Vpp to 1.2 Vpp differential; the raw file holds
* one plot a level in this order, and the post keeps the last four periods.
.control
set filetype=ascii
set appendwrite
save v(xboard.outp) v(xboard.outn)
let gain = 10^(47.0206 / 20)
foreach peak 0.05 0.1 0.2 0.4 0.5 0.6
  let amplitude = $peak / gain
  alter @vsrc[sin] = [ 0 $&amplitude 1k ]
  tran 0.5u 5m 0 0.5u
  write thd_level.raw v(xboard.outp) v(xboard.outn)
  setplot const
end
rusage time
.endc
.end
