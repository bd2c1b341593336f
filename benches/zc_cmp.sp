coamic zero-crossing comparator: trip points, hysteresis and delay
*-------------------------------------------------------------------------------
* zc_cmp.sp             zc_cmp on the bias tree, INN at VCM, INP ramped
*-------------------------------------------------------------------------------
* INP ramps from 8 mV below VCM to 8 mV above and back, first at 0.005 mV/us
* for the static trip points, then at 0.09 mV/us, the slope of a 14.2 mV peak
* at 1 kHz, for the delay. The cell has its own supply source, so its current
* is read apart from the bias tree's.
.param iref = 10u
.param vcm = {0.375 * vdd}
.param slope = 0.005
.param ramp = {16m / (slope * 1e3)}

Vdd     vdd     0       {vdd}
Vzc     vddz    0       {vdd}
Iref    vdd     iref    {iref}
* The reference's own output capacitance, as on the board. Without it the ramp
* stopped on a time step too small at the reference node at ss_hot.
Ciref   iref    0       1p
Xbias   vdd 0 iref vdd vdd vdd vdd ib  bias
* IB_ZC's wire load of the analog level
CWZC    ib      0       50f

Vn      inn     0       {vcm}
Vp      inp     0       pwl(0 {vcm - 8m} {ramp} {vcm + 8m} {2 * ramp} {vcm - 8m})
Xz      vddz 0 ib inp inn out  zc_cmp
* gain_ctl's ZC input, a synchroniser flip-flop's D
Cload   out     0       5f

.options method=gear reltol=1e-4

.control
set filetype=ascii
set appendwrite
save v(inp) v(inn) v(out) i(vzc)
* 3.2 ms a ramp at 0.005 mV/us, then 177.8 us at 0.09 mV/us
tran 1.6u 6.4m
write zc_cmp.raw all
alterparam slope = 0.09
reset
tran 88.9n 355.6u
write zc_cmp.raw all
rusage time
.endc
.end
