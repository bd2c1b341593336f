coamic model: op-amp and VCM buffer block runs
*-------------------------------------------------------------------------------
* model_blocks.sp       open-loop gain and input noise of each op-amp
*-------------------------------------------------------------------------------
* The model bench puts the corner header and the cell netlists after the title.
* Each op-amp is open at audio frequencies. A 1 GH choke closes it at DC, so
* its output sits at its input's level, and 1 F grounds the inverting input.

* ---- supply and bias tree ---------------------------------------------------
* A corner may set iref. Its .param follows the deck, so it overrides this one.
.param iref = 10u
Vdd     vdd     0       {vdd}
Iref    vdd     iref    {iref}
Vref    ref     0       {0.375*vdd}
Xbias   vdd 0 iref ib_pre ib_pga ib_out ib_vcm ib_zc  bias

* ---- VCM buffer -------------------------------------------------------------
* Ivcm reads the output impedance in .ac and names the input of the .noise run.
Xvcm    vdd 0 ib_vcm vcmf vcm vcm                     vcm_buf
Cvcm    vcmf    0       1u
Ivcm    0       vcm     dc 0 ac 1
CWVCM   vcm     0       200f

* ---- pre_ota ----------------------------------------------------------------
* Loads: the preamp string to C_RET, and the PGA input at code 7 through C_PGA.
Vpre    inpre   0       dc {0.375*vdd} ac 1
Xpre    vdd 0 ib_pre inpre innpre outpre vdd 0        pre_ota
Lpre    outpre  innpre  1g
Cpre    innpre  0       1
Rpres   outpre  rets    5k          noisy=0
Cpres   rets    0       47u
Rprep   outpre  pgas    3.27k       noisy=0
Cprep   pgas    0       10u

* ---- pga_ota ----------------------------------------------------------------
* Load at code 7: 36.7 kOhm of string and 100 kOhm of out_fb to virtual
* grounds, and the ADC's 40 kOhm to the antiphase OUTP, which is 20 kOhm.
Vpga    inpga   0       dc {0.375*vdd} ac 1
Xpga    vdd 0 ib_pga inpga innpga outpga              pga_ota
Lpga    outpga  innpga  1g
Cpga    innpga  0       1
Rpgal   outpga  ref     11.5k       noisy=0
Cpgal   outpga  0       10p

* ---- out_ota ----------------------------------------------------------------
* Load: 100 kOhm of out_fb and the ADC's 20 kOhm equivalent.
Vout    inout   0       dc {0.375*vdd} ac 1
Xout    vdd 0 ib_out inout innout outout              out_ota
Lout    outout  innout  1g
Cout    innout  0       1
Routl   outout  ref     16.7k       noisy=0
Coutl   outout  0       10p

* One AC plot holds the three open-loop gains and the VCM output impedance,
* then one noise plot an output follows: pre_ota, pga_ota, out_ota
* (input-referred), and VCM (at the output).
.control
set filetype=ascii
set appendwrite
ac dec 40 20 25k
write model_blocks.raw v(outpre) v(outpga) v(outout) v(vcm)
destroy all
noise v(outpre) vpre dec 40 20 25k
write model_blocks.raw noise1.all
destroy all
noise v(outpga) vpga dec 40 20 25k
write model_blocks.raw noise1.all
destroy all
noise v(outout) vout dec 40 20 25k
write model_blocks.raw noise1.all
destroy all
noise v(vcm) ivcm dec 40 20 25k
write model_blocks.raw noise1.all
rusage time
.endc
.end
