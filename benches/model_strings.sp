coamic model: feedback string resistances
*-------------------------------------------------------------------------------
* model_strings.sp      string, switch and bias resistances at DC
*-------------------------------------------------------------------------------
* The model bench puts the corner header and the cell netlists after the title.
* Every node sits at VCM. A string is read twice: 1 mV across it with INN open
* gives its total and its tap ratio, and 1 uA into INN with both ends at VCM
* gives the switch in series with the two parts in parallel.

* ---- levels -----------------------------------------------------------------
.param step = 1m
.param test = 1u
Vdd     vdd     0       {vdd}
Vlow    low     0       0
Vref    ref     0       {0.375*vdd}
Vstep   refs    ref     {step}

* ---- pre_fb at 20 dB and 10 dB ------------------------------------------------
* R_BIAS is read from IN to VCM in the same instances.
Vo20    o20     refs    0
Vi20    i20     refs    0
Xr20    vdd 0 o20 ref inn20 vdd i20 ref               pre_fb
Vo10    o10     refs    0
Vi10    i10     refs    0
Xr10    vdd 0 o10 ref inn10 low i10 ref               pre_fb
Is20    0       sw20    {test}
Xs20    vdd 0 ref ref sw20 vdd ref ref                pre_fb
Is10    0       sw10    {test}
Xs10    vdd 0 ref ref sw10 low ref ref                pre_fb

* ---- out_fb, INN held at VCM ------------------------------------------------
Voi     oin     refs    0
Voo     oout    refs    0
Xo      oin oout ref 0                                out_fb

* ---- pga_fb, one code at a time ---------------------------------------------
Vs0     s0      0       0
Vs1     s1      0       0
Vs2     s2      0       0
Vs3     s3      0       0
Vs4     s4      0       0
Vs5     s5      0       0
Vs6     s6      0       0
Vs7     s7      0       0
Vb0     sb0     0       0
Vb1     sb1     0       0
Vb2     sb2     0       0
Vb3     sb3     0       0
Vb4     sb4     0       0
Vb5     sb5     0       0
Vb6     sb6     0       0
Vb7     sb7     0       0
Vgo     gout    refs    0
Xgr     vdd 0 ref gout ginn s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7  pga_fb
Igs     0       gsw     {test}
Xgs     vdd 0 ref ref gsw s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7   pga_fb

* One operating point a PGA code, codes 0 to 7, each plot with every reading.
.control
set filetype=ascii
set appendwrite
save v(ref) v(inn20) v(inn10) v(sw20) v(sw10) v(ginn) v(gsw)
save i(vo20) i(vi20) i(vo10) i(vi10) i(voi) i(voo) i(vgo)
let level = @vdd[dc]
foreach code 0 1 2 3 4 5 6 7
  foreach bit 0 1 2 3 4 5 6 7
    let on = level * ($code eq $bit)
    alter vs$bit dc = $&on
    let on = level - on
    alter vb$bit dc = $&on
  end
  op
  write model_strings.raw
  destroy all
end
rusage time
.endc
.end
