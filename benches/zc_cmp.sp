coamic zero-crossing comparator: trip points, hysteresis and delay
*-------------------------------------------------------------------------------
* zc_cmp.sp             zc_cmp on the bias tree, INN at VCM, INP ramped
*-------------------------------------------------------------------------------
* INP ramps from 8 mV below VCM to 8 mV above and back, first at 0.005 mV/us
* for the static trip points, then at 0.09 mV/us, the slope of a 14.2 mV peak
* at 1 kHz, for the delay. Last, INP carries that 1 kHz tone with a 1 MHz
* triangle of 4 mV peak-to-peak on it, the chopper ripple of the low-noise
* mode, and OUT must switch once at each crossing. The cell has its own supply
* source, so its current is read apart from the bias tree's.
.param iref = 10u
.param vcm = {0.375 * vdd}
.param slope = 0.005
.param ramp = {16m / (slope * 1e3)}
.param ripple = 0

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
Vtone   tone    inn     sin(0 {ripple * 14.2m} 1k)
Vp      inr     tone    pwl(0 {(ripple - 1) * 8m} {ramp} {(1 - ripple) * 8m} {2 * ramp} {(ripple - 1) * 8m})
Vtri    inp     inr     pulse({-ripple * 2m} {ripple * 2m} 0 500n 500n 1p 1u)
Xz      vddz 0 ib inp inn out  zc_cmp
* gain_ctl's ZC input, a synchroniser flip-flop's D
Cload   out     0       5f

.options method=gear reltol=1e-4

.control
set filetype=ascii
set appendwrite
save v(inp) v(inn) v(out) i(vzc) v(tone) v(xz.inf2)
* 3.2 ms a ramp at 0.005 mV/us, then 177.8 us at 0.09 mV/us
tran 1.6u 6.4m
write zc_cmp.raw all
alterparam slope = 0.09
reset
tran 88.9n 355.6u
write zc_cmp.raw all
alterparam ripple = 1
reset
tran 20n 1.25m 0 20n
write zc_cmp.raw all
rusage time
.endc
.end
