coamic chopped preamp: gain, ripple and residual offset with CHOP high
*-------------------------------------------------------------------------------
* chop_preamp.sp        preamp at 20 dB chopped at 1 MHz, loaded by the PGA
*-------------------------------------------------------------------------------
.include ../cells/preamp.spice
.include ../cells/pga.spice
.include ../cells/outinv.spice

* ---- supply and references ----------------------------------------------------
.param iref = 10u
Vdd     vdd     0       {vdd}
Iref    vdd     iref    {iref}
Ciref   iref    0       1p
Xbias   vdd 0 iref ib_pre ib_pga ib_out ib_vcm ib_zc  bias
Xvcm    vdd 0 ib_vcm vcmf vcm vcm                     vcm_buf
Cvcm    vcmf    0       1u

* ---- mode pins and driver -------------------------------------------------------
* CHOP rises at 8 us. CHOPCLK is 1 MHz with 5 ns edges, rising at 0.5 us and
* every microsecond after. Their dc values set the resting phase of the .ac runs.
Vchop   chop_pin  0     dc 0 pwl(0 0 8u 0 8.005u {vdd})
Vclk    clk_pin   0     dc 0 pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u)
Rchop   chop_pin  chop     1k
Rclk    clk_pin   chopclk  1k
Xdrv    vdd 0 chop chopclk ph1 ph2                    chop_drv

* ---- source and preamp at 20 dB -------------------------------------------------
* A 1 mV step at 2 us, while the choppers rest, and back at 14 us, while they run.
Vsrc    src     0       dc 0 ac 1 pwl(0 0 2u 0 2.005u 1m 14u 1m 14.005u 0)
Rsrc    src     srcr    200
Cin     srcr    in      4.7u
Cret    ret     0       47u
Vhigh   high    0       {vdd}
Rpre20  high    pre20   1k
Xpre    vdd 0 ib_pre in ret vcm pre20 preout ph1 ph2  preamp

* ---- load: PGA at code 7, unity stage and ADC -----------------------------------
Cpga    preout  pgain   10u
Rg0     high    g0      1k
Rg1     high    g1      1k
Rg2     high    g2      1k
Xpga    vdd 0 ib_pga pgain vcm g0 g1 g2 outn          pga
Xout    vdd 0 ib_out outn vcm outp                    outinv
Radc    outp    outn    40k
Cadcp   outp    0       10p
Cadcn   outn    0       10p

* ---- wire loads of the analog level ---------------------------------------------
CWVCM   vcm     0       200f
CWPRE   ib_pre  0       50f
CWPGA   ib_pga  0       50f
CWOUT   ib_out  0       50f
CWVB    ib_vcm  0       50f
CWPH1   ph1     0       100f
CWPH2   ph2     0       100f

.options method=gear reltol=1e-4 abstol=1e-9

* ---- runs -----------------------------------------------------------------------
* .ac with the choppers resting in phase 1 (CHOP low) and in phase 2 (CHOP and
* CHOPCLK held high), then 20 us of transient. The post takes the gains from
* whole chopper periods and needs the times above.
.control
set filetype=ascii
set appendwrite
let reference = @iref[dc]
echo reference current $&reference A
save v(src) v(in) v(preout) v(vcm) v(ph1) v(ph2) v(chop) i(vsrc)
ac dec 10 20 20k
write chop_preamp.raw v(src) v(preout)
let level = @vdd[dc]
alter vchop dc = $&level
alter vclk dc = $&level
ac dec 10 20 20k
write chop_preamp.raw v(src) v(preout)
alter vchop dc = 0
alter vclk dc = 0
tran 1n 20u 0 5n
write chop_preamp.raw v(src) v(in) v(preout) v(vcm) v(ph1) v(ph2) v(chop) i(vsrc)
rusage time
.endc
.end
