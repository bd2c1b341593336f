coamic chopped preamp transient with a small input step
*-------------------------------------------------------------------------------
* chop_probe.sp         preamp at 20 dB chopped at 1 MHz, 100 uV step
*-------------------------------------------------------------------------------
.include ../cells/bias.spice
.include ../cells/vcm_buf.spice
.include ../cells/preamp.spice
.include ../cells/pga_ota.spice
.include ../cells/pga_fb.spice
.include ../cells/pga_dec.spice
.include ../cells/pga.spice
.include ../cells/out_ota.spice
.include ../cells/out_fb.spice
.include ../cells/outinv.spice

* ---- supply and reference ---------------------------------------------------
Vdd     vdd     0       {vdd}
Iref    vdd     iref    10u

* ---- references -------------------------------------------------------------
Xbias   vdd 0 iref ib_pre ib_pga ib_out ib_vcm ib_zc  bias
Xvcm    vdd 0 ib_vcm vcmf vcm vcm                     vcm_buf
Cvcm    vcmf    0       1u

* ---- phases -----------------------------------------------------------------
* 1 MHz, 5 ns edges and 20 ns between one phase's fall and the other's rise.
* PH1 is high at the operating point, as in the resting mode.
Vph1    ph1s    0       pulse({vdd} 0 475n 5n 5n 520n 1u)
Vph2    ph2s    0       pulse(0 {vdd} 500n 5n 5n 470n 1u)
Rph1    ph1s    ph1     1k
Rph2    ph2s    ph2     1k

* ---- source and preamp at 20 dB ---------------------------------------------
* A 100 uV step at 10 us, half-way through a PH1 interval.
Vsrc    src     0       pwl(0 0 10.2u 0 10.205u 100u)
Rsrc    src     srcr    200
Cin     srcr    in      4.7u
Cret    ret     0       47u
Vhigh   high    0       {vdd}
Rpre20  high    pre20   1k
Xpre    vdd 0 ib_pre in ret vcm pre20 preout ph1 ph2  preamp

* ---- load: PGA at code 7, unity stage and ADC -------------------------------
Cpga    preout  pgain   10u
Rg0     high    g0      1k
Rg1     high    g1      1k
Rg2     high    g2      1k
Xpga    vdd 0 ib_pga pgain vcm g0 g1 g2 outn          pga
Xout    vdd 0 ib_out outn vcm outp                    outinv
Radc    outp    outn    40k
Cadcp   outp    0       10p
Cadcn   outn    0       10p

* ---- estimated wire loads ---------------------------------------------------
CWVCM   vcm     0       200f
CWPRE   ib_pre  0       50f
CWPGA   ib_pga  0       50f
CWOUT   ib_out  0       50f
CWVB    ib_vcm  0       50f

.save v(src) v(in) v(preout) v(vcm) v(ret) v(ph1) v(ph2) v(xpre.inn) v(xpre.xota.stage1)
* Supply currents converge to 1 nA, as in the thd deck: at the default 1 pA the
* run at tt stopped on a time step too small at the supply branch.
.options method=gear reltol=1e-4 abstol=1e-9

* Steps of at most 5 ns, so every edge is resolved.
.control
set filetype=ascii
tran 1n 20u 0 5n
write chop_probe.raw
rusage time
.endc
.end
