coamic pre_ota operating point in each chopper phase
*-------------------------------------------------------------------------------
* pre_ota_op.sp         chopper switches and drain margins of pre_ota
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
* Static levels through the driver's output resistance. The control section
* sets phase 1 and then phase 2.
Vph1    ph1s    0       {vdd}
Vph2    ph2s    0       0
Rph1    ph1s    ph1     1k
Rph2    ph2s    ph2     1k

* ---- source and preamp at 20 dB ---------------------------------------------
Rsrc    0       srcr    200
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

* ---- saved nodes and device values ------------------------------------------
.save v(vdd) v(vcm) v(preout) v(ph1) v(ph2)
.save v(xpre.xota.tail) v(xpre.xota.d1) v(xpre.xota.d2) v(xpre.xota.c1) v(xpre.xota.c2)
.save v(xpre.xota.casc) v(xpre.xota.mirror) v(xpre.xota.stage1) v(xpre.xota.g1) v(xpre.xota.g2)
.save @n.xpre.xota.xsi1.nsg13_lv_nmos[gds] @n.xpre.xota.xsi1.nsg13_lv_nmos[vgs] @n.xpre.xota.xsi1.nsg13_lv_nmos[vth]
.save @n.xpre.xota.xsi2.nsg13_lv_nmos[gds] @n.xpre.xota.xsi2.nsg13_lv_nmos[vgs] @n.xpre.xota.xsi2.nsg13_lv_nmos[vth]
.save @n.xpre.xota.xsi3.nsg13_lv_nmos[gds] @n.xpre.xota.xsi3.nsg13_lv_nmos[vgs] @n.xpre.xota.xsi3.nsg13_lv_nmos[vth]
.save @n.xpre.xota.xsi4.nsg13_lv_nmos[gds] @n.xpre.xota.xsi4.nsg13_lv_nmos[vgs] @n.xpre.xota.xsi4.nsg13_lv_nmos[vth]
.save @n.xpre.xota.xsd1.nsg13_lv_nmos[gds] @n.xpre.xota.xsd1.nsg13_lv_nmos[vgs] @n.xpre.xota.xsd1.nsg13_lv_nmos[vth]
.save @n.xpre.xota.xsd2.nsg13_lv_nmos[gds] @n.xpre.xota.xsd2.nsg13_lv_nmos[vgs] @n.xpre.xota.xsd2.nsg13_lv_nmos[vth]
.save @n.xpre.xota.xsd3.nsg13_lv_nmos[gds] @n.xpre.xota.xsd3.nsg13_lv_nmos[vgs] @n.xpre.xota.xsd3.nsg13_lv_nmos[vth]
.save @n.xpre.xota.xsd4.nsg13_lv_nmos[gds] @n.xpre.xota.xsd4.nsg13_lv_nmos[vgs] @n.xpre.xota.xsd4.nsg13_lv_nmos[vth]
.save @n.xpre.xota.xm1.nsg13_lv_pmos[vds] @n.xpre.xota.xm1.nsg13_lv_pmos[vdss] @n.xpre.xota.xm1.nsg13_lv_pmos[ids]
.save @n.xpre.xota.xm2.nsg13_lv_pmos[vds] @n.xpre.xota.xm2.nsg13_lv_pmos[vdss] @n.xpre.xota.xm2.nsg13_lv_pmos[ids]
.save @n.xpre.xota.xmc1.nsg13_lv_pmos[vds] @n.xpre.xota.xmc1.nsg13_lv_pmos[vdss]
.save @n.xpre.xota.xmc2.nsg13_lv_pmos[vds] @n.xpre.xota.xmc2.nsg13_lv_pmos[vdss]
.save @n.xpre.xota.xm3.nsg13_lv_nmos[vds] @n.xpre.xota.xm3.nsg13_lv_nmos[vdss]
.save @n.xpre.xota.xm4.nsg13_lv_nmos[vds] @n.xpre.xota.xm4.nsg13_lv_nmos[vdss]
.save @n.xpre.xota.xm6.nsg13_lv_nmos[ids] i(vdd)

* One operating point a phase, each its own plot in the raw file.
.control
set filetype=ascii
set appendwrite
let level = @vph1[dc]
op
write pre_ota_op.raw
alter vph1 dc = 0
alter vph2 dc = $&level
op
write pre_ota_op.raw
rusage time
.endc
.end
