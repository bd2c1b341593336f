coamic loop gain and phase margin of every loop
*-------------------------------------------------------------------------------
* stability.sp          loop-break probes in each stage and vcm_buf
*-------------------------------------------------------------------------------
* Each loop is opened between an op-amp output (x) and its feedback and load (y)
* by a probe pair. A voltage run (av) and a current run (ai) of the same loop sit
* in two copies of the chain, so one .ac holds every loop.

* ---- chain from leaf cells with probes --------------------------------------
.subckt probed PRE20 G0 G1 G2 params: ap=0 ip=0 ag=0 ig=0 ao=0 io=0 av=0 iv=0

* supply and board parts
Vdd     vdd     0       {vdd}
Iref    vdd     iref    10u
Rsrc    0       srcr    200
Cin     srcr    in      4.7u
Cret    ret     0       47u
Cpga    pre_y   pgain   10u
Cvcm    vcmf    0       1u
Rpre20  PRE20   pre20   1k
Rg0     G0      g0      1k
Rg1     G1      g1      1k
Rg2     G2      g2      1k

* references
Xbias   vdd 0 iref ib_pre ib_pga ib_out ib_vcm ib_zc  bias
Xvcm    vdd 0 ib_vcm vcmf vcm_y vcm_x                vcm_buf
Vpv     vcm_y   vcm_x   dc 0 ac {av}
Ipv     0       vcm_x   dc 0 ac {iv}

* preamp
Xpota   vdd 0 ib_pre in pre_inn pre_x                pre_ota
Vpp     pre_y   pre_x   dc 0 ac {ap}
Ipp     0       pre_x   dc 0 ac {ip}
Xpfb    vdd 0 pre_y ret pre_inn pre20 in vcm_y       pre_fb

* PGA, its output y is OUTN
Xgota   vdd 0 ib_pga vcm_y pga_inn pga_x             pga_ota
Vpg     pga_y   pga_x   dc 0 ac {ag}
Ipg     0       pga_x   dc 0 ac {ig}
Xgfb    vdd 0 pgain pga_y pga_inn s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7  pga_fb
Xdec    vdd 0 g0 g1 g2 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7             pga_dec

* unity stage, its output y is OUTP
Xoota   vdd 0 ib_out vcm_y out_inn out_x             out_ota
Vpo     out_y   out_x   dc 0 ac {ao}
Ipo     0       out_x   dc 0 ac {io}
Xofb    pga_y out_y out_inn 0                        out_fb

* ADC load
Radc    out_y   pga_y   40k
Cadcp   out_y   0       10p
Cadcn   pga_y   0       10p

.ends probed

* ---- loops ------------------------------------------------------------------
* Names: stage, setting, v or i run. The preamp at 10 dB runs with PGA code 0.
Vhigh   high    0       {vdd}
Xpre10v  0    0    0    0     probed ap=1
Xpre10i  0    0    0    0     probed ip=1
Xpre20v  high high high high  probed ap=1
Xpre20i  high high high high  probed ip=1
Xpga0v   high 0    0    0     probed ag=1
Xpga0i   high 0    0    0     probed ig=1
Xpga1v   high high 0    0     probed ag=1
Xpga1i   high high 0    0     probed ig=1
Xpga2v   high 0    high 0     probed ag=1
Xpga2i   high 0    high 0     probed ig=1
Xpga3v   high high high 0     probed ag=1
Xpga3i   high high high 0     probed ig=1
Xpga4v   high 0    0    high  probed ag=1
Xpga4i   high 0    0    high  probed ig=1
Xpga5v   high high 0    high  probed ag=1
Xpga5i   high high 0    high  probed ig=1
Xpga6v   high 0    high high  probed ag=1
Xpga6i   high 0    high high  probed ig=1
Xpga7v   high high high high  probed ag=1
Xpga7i   high high high high  probed ig=1
Xoutv    high high high high  probed ao=1
Xouti    high high high high  probed io=1
Xvcmv    high high high high  probed av=1
Xvcmi    high high high high  probed iv=1

.control
set filetype=ascii
save v(xpre10v.pre_x) v(xpre10v.pre_y) v(xpre10v.pre_inn) i(v.xpre10i.vpp)
save v(xpre20v.pre_x) v(xpre20v.pre_y) v(xpre20v.pre_inn) i(v.xpre20i.vpp)
save v(xpga0v.pga_x) v(xpga0v.pga_y) v(xpga0v.pga_inn) i(v.xpga0i.vpg)
save v(xpga1v.pga_x) v(xpga1v.pga_y) v(xpga1v.pga_inn) i(v.xpga1i.vpg)
save v(xpga2v.pga_x) v(xpga2v.pga_y) v(xpga2v.pga_inn) i(v.xpga2i.vpg)
save v(xpga3v.pga_x) v(xpga3v.pga_y) v(xpga3v.pga_inn) i(v.xpga3i.vpg)
save v(xpga4v.pga_x) v(xpga4v.pga_y) v(xpga4v.pga_inn) i(v.xpga4i.vpg)
save v(xpga5v.pga_x) v(xpga5v.pga_y) v(xpga5v.pga_inn) i(v.xpga5i.vpg)
save v(xpga6v.pga_x) v(xpga6v.pga_y) v(xpga6v.pga_inn) i(v.xpga6i.vpg)
save v(xpga7v.pga_x) v(xpga7v.pga_y) v(xpga7v.pga_inn) i(v.xpga7i.vpg)
save v(xoutv.out_x) v(xoutv.out_y) v(xoutv.out_inn) i(v.xouti.vpo)
save v(xvcmv.vcm_x) v(xvcmv.vcm_y) i(v.xvcmi.vpv)
ac dec 20 10 1g
write stability.raw all
rusage totaltime
.endc
.end
