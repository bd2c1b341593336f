coamic loop gain and phase margin of every loop
*-------------------------------------------------------------------------------
* stability.sp          loop-break probes in each stage and vcm_buf
*-------------------------------------------------------------------------------
* Each loop is opened between an op-amp output (x) and its feedback and load (y)
* by a probe pair, a voltage source Vp and a current source Ip. The chain is
* built from the leaf cells with every board part and load in place.

* ---- supply and board parts ---------------------------------------------------
* A corner may set iref. Its .param follows the deck, so it overrides this one.
.param iref = 10u
Vhigh   high    0       {vdd}
Vdd     vdd     0       {vdd}
Iref    vdd     iref    {iref}
Rsrc    0       srcr    200
Cin     srcr    in      4.7u
Cret    ret     0       47u
Cpga    pre_y   pgain   10u
Cvcm    vcmf    0       1u

* ---- gain pins ----------------------------------------------------------------
Vpre20  pre20s  0       0
Vg0     g0s     0       0
Vg1     g1s     0       0
Vg2     g2s     0       0
Rpre20  pre20s  pre20   1k
Rg0     g0s     g0      1k
Rg1     g1s     g1      1k
Rg2     g2s     g2      1k

* ---- references ---------------------------------------------------------------
Xbias   vdd 0 iref ib_pre ib_pga ib_out ib_vcm ib_zc  bias
Xvcm    vdd 0 ib_vcm vcmf vcm_y vcm_x                vcm_buf
Vpv     vcm_y   vcm_x   dc 0 ac 0
Ipv     0       vcm_x   dc 0 ac 0

* ---- preamp -------------------------------------------------------------------
Xpota   vdd 0 ib_pre in pre_inn pre_x vdd 0          pre_ota
Vpp     pre_y   pre_x   dc 0 ac 0
Ipp     0       pre_x   dc 0 ac 0
Xpfb    vdd 0 pre_y ret pre_inn pre20 in vcm_y       pre_fb

* ---- PGA, its y side is OUTN ----------------------------------------------------
Xgota   vdd 0 ib_pga vcm_y pga_inn pga_x             pga_ota
Vpg     pga_y   pga_x   dc 0 ac 0
Ipg     0       pga_x   dc 0 ac 0
Xgfb    vdd 0 pgain pga_y pga_inn s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7  pga_fb
Xdec    vdd 0 g0 g1 g2 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7             pga_dec

* ---- unity stage, its y side is OUTP ----------------------------------------------
Xoota   vdd 0 ib_out vcm_y out_inn out_x             out_ota
Vpo     out_y   out_x   dc 0 ac 0
Ipo     0       out_x   dc 0 ac 0
Xofb    pga_y out_y out_inn 0                        out_fb

* ---- zero-crossing comparator, its inputs on OUTN and VCM ------------------------
Xzc     vdd 0 ib_zc pga_y vcm_y zc                   zc_cmp

* ---- ADC load -----------------------------------------------------------------
Radc    out_y   pga_y   40k
Cadcp   out_y   0       10p
Cadcn   pga_y   0       10p

* ---- wire loads of the coamic level ---------------------------------------------
CWVCM   vcm_y   0       200f
CWPRE   ib_pre  0       50f
CWPGA   ib_pga  0       50f
CWOUT   ib_out  0       50f
CWVB    ib_vcm  0       50f
CWZC    ib_zc   0       50f

* ---- loops --------------------------------------------------------------------
* Loop k runs at PRE20 pre[k] and PGA code code[k]: the preamp at 10 dB and 20 dB,
* the PGA at codes 0 to 7, then the unity stage and vcm_buf. Each loop gives two
* plots in the raw file, the voltage run and then the current run.
.control
set filetype=ascii
set appendwrite
save v(pre_x) v(pre_y) v(pre_inn) i(vpp) v(pga_x) v(pga_y) v(pga_inn) i(vpg)
save v(out_x) v(out_y) v(out_inn) i(vpo) v(vcm_x) v(vcm_y) i(vpv)
let level = @vhigh[dc]
let reference = @iref[dc]
echo reference current $&reference A
let pre   = vector(12) * 0 + 1
let pre[0] = 0
let code  = vector(12) - 2
let code[0] = 0
let code[1] = 7
let code[10] = 7
let code[11] = 7
let k = 0
while k lt 12
  let pin = pre[k] * level
  alter vpre20 dc = $&pin
  let high2 = floor(code[k] / 4)
  let high1 = floor((code[k] - 4 * high2) / 2)
  let high0 = code[k] - 4 * high2 - 2 * high1
  let pin = high2 * level
  alter vg2 dc = $&pin
  let pin = high1 * level
  alter vg1 dc = $&pin
  let pin = high0 * level
  alter vg0 dc = $&pin
  let on_pre = k lt 2
  let on_pga = (k gt 1) and (k lt 10)
  let on_out = k eq 10
  let on_vcm = k eq 11
  foreach voltage_run 1 0
    let on_v = $voltage_run
    let value = on_pre * on_v
    alter vpp acmag = $&value
    let value = on_pre * (1 - on_v)
    alter ipp acmag = $&value
    let value = on_pga * on_v
    alter vpg acmag = $&value
    let value = on_pga * (1 - on_v)
    alter ipg acmag = $&value
    let value = on_out * on_v
    alter vpo acmag = $&value
    let value = on_out * (1 - on_v)
    alter ipo acmag = $&value
    let value = on_vcm * on_v
    alter vpv acmag = $&value
    let value = on_vcm * (1 - on_v)
    alter ipv acmag = $&value
    * The post reads nothing below 1 kHz, its phase reference, so the sweep
    * starts at 100 Hz on the same grid of 20 points a decade.
    ac dec 20 100 1g
    write stability.raw
    setplot const
  end
  let k = k + 1
end
rusage time
.endc
.end
