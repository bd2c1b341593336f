coamic gain changes with the logic acting
*-------------------------------------------------------------------------------
* chain.sp              reset, a full-scale and a -20 dBFS change at 1 kHz
*-------------------------------------------------------------------------------
.include ../cells/preamp.spice
.include ../cells/pga.spice
.include ../cells/outinv.spice
.include ../cells/coamic_analog.spice
.include ../cells/coamic.spice
.include board.spice

.model gain_ctl_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/flow/gain_ctl_cosim.vvp"])

* ---- tone -------------------------------------------------------------------
* Full scale (0.8 Vpp differential) at 20 dB + 18 dB until 1 ms, then 20 dB
* below full scale at 20 dB + 21 dB. The level steps at a zero of the tone.
* The records run the bench again with tone at 5 kHz.
.param tone = 1k
.param full = {0.4 / pwr(10, 44.0206 / 20)}
.param small = {0.04 / pwr(10, 47.0206 / 20)}
.param level_step = 1m
Bsrc    src     0       v = (time < {level_step} ? {full} : {small}) * sin(2 * pi * {tone} * time)

* ---- clock and reset ----------------------------------------------------------
* RST_N rises midway between two rising clock edges.
Vclk    clk     0       pulse(0 {vdd} 10u 5n 5n 5u 10u)
Vrst_n  rst_n   0       pwl(0 0 25u 0 25.01u {vdd})

* ---- requests -----------------------------------------------------------------
* 10 dB + 21 dB through reset, 20 dB + 18 dB at 0.25 ms (PRE20 and G in one
* write), 20 dB + 21 dB at 1.25 ms, each midway between two crossings.
Vpre20  pre20   0       pwl(0 0 0.25m 0 0.25001m {vdd})
Vg0     g0      0       pwl(0 {vdd} 0.25m {vdd} 0.25001m 0 1.25m 0 1.25001m {vdd})
Vg1     g1      0       {vdd}
Vg2     g2      0       {vdd}
Xboard  src pre20 g0 g1 g2 clk rst_n 0 0  board_clocked

* Currents converge to 1 nA. At the default 1 pA, which the thd benches take so
* that zc_cmp's edges are resolved, the operating point with the logic at
* ss_cold was not found while chop_drv sensed its phases at PH1 and PH2
* (doc/design_failures.rst, 9.6); 1 pA was not tried again since. At 1 nA each
* edge of zc_cmp is crossed in one step of at most 1 us.
* A larger pivrel keeps the sparse solver off tiny pivots: without it the run at
* ss_cold stopped on a time step too small as zc_cmp neared its trip point.
.options method=gear reltol=1e-4 pivrel=1e-2 abstol=1e-9

* ---- comparator offset ---------------------------------------------------------
* 3 mV of threshold shift on zc_cmp's INP device, of one sign at the low supply
* and the other at the typical and high supplies, so both signs run across the
* corners and the product's netlist stays unchanged.
.control
set filetype=ascii
let reference = @i.xboard.iref[dc]
echo reference current $&reference A
let supply = @v.xboard.vdd[dc]
if supply < 1.14
  alter @n.xboard.xdut.xa.xzc.xm2.nsg13_lv_pmos[delvto] = -3m
else
  alter @n.xboard.xdut.xa.xzc.xm2.nsg13_lv_pmos[delvto] = 3m
end
let shift = @n.xboard.xdut.xa.xzc.xm2.nsg13_lv_pmos[delvto]
echo zc_cmp INP threshold shift $&shift V
save v(src) v(clk) v(rst_n) v(pre20) v(g0) v(g1) v(g2)
+    v(xboard.outp) v(xboard.outn) v(xboard.ret) v(xboard.preout) v(xboard.xdut.xa.vcm)
+    v(xboard.xdut.zc) v(xboard.xdut.pre20a) v(xboard.xdut.ga0) v(xboard.xdut.ga1)
+    v(xboard.xdut.ga2)
tran 1u 2m 0 1u
write chain.raw all
rusage time
.endc
.end
