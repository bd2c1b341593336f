coamic preamp input-referred noise at 20 dB
*-------------------------------------------------------------------------------
* preamp_noise.sp       preamp alone at 20 dB, loaded by the PGA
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

* ---- source and preamp at 20 dB ---------------------------------------------
* The source resistor is noisy=0, so the figure excludes its noise.
Vsrc    src     0       dc 0 ac 1
Rsrc    src     srcr    200     noisy=0
Cin     srcr    in      4.7u
Cret    ret     0       47u
Vhigh   high    0       {vdd}
Rpre20  high    pre20   1k
Xpre    vdd 0 ib_pre in ret vcm pre20 preout vdd 0    preamp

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
* The same VCM and bias lines as in the chain.
CWVCM   vcm     0       200f
CWPRE   ib_pre  0       50f
CWPGA   ib_pga  0       50f
CWOUT   ib_out  0       50f
CWVB    ib_vcm  0       50f

* PREOUT, not the PGA output, so that the PGA's own noise is not counted.
.control
set filetype=ascii
noise v(preout) vsrc dec 40 20 25k 1
write noise.raw noise1.all noise2.all
rusage time
.endc
.end
