=================
coamic datasheet
=================

1. Function
===========

coamic is a single-channel microphone preamplifier and programmable-gain chain for the audio ADC
of a portable single-cell chip, on IHP SG13G2 with sg13_lv devices. It runs from 1.08 V to 1.32 V
and from -20 C to 85 C, and drives the ADC differentially at 0.8 Vpp. A non-inverting preamp of
10 dB or 20 dB is followed by an inverting PGA of 0 dB to 21 dB in 3 dB steps and an inverting
unity stage, so the gain from the microphone to OUTP minus OUTN is 16 dB to 47 dB. A gain change
is applied at a zero crossing of the output, so it makes no click. The input-referred noise at the
highest gain is below -116 dBV from 20 Hz to 22 kHz at every corner.

2. Block diagram
================

The signal passes the three stages in turn. The bias tree feeds every op-amp and the zero-crossing
comparator from IREF, and vcm_buf holds VCM at 3/8 of the supply. gain_ctl takes the requested
gain from the pins and applies it to the preamp and to the PGA's decoder at a crossing that zc_cmp
reports.

.. code-block:: text

            C_IN                 C_PGA
  mic o--||--+-- IN      PREOUT --||-- PGAIN
             |           |               |
          R_BIAS      +--------+      +--------+  taps    +---------+
           to VCM  -->| preamp |----->|  PGA   |<---------| pga_dec |<-- GA[2:0]
                      +--------+      +--------+          +---------+
                        |  ^ PRE20A     |                       ^
                 RET --||-- C_RET       +--OUTN--> unity stage --> OUTP
                                        |                       |
                                        +--> zc_cmp --ZC--> gain_ctl <-- PRE20 G[2:0] CLK RST_N
  CHOP, CHOPCLK -->[chop_drv]-- PH1, PH2 --> pre_ota's choppers
  IREF -->[bias]--> one current per op-amp, vcm_buf and zc_cmp
  VDD -->[3/8 divider]-- VCMF --||-- C_VCM      VCMF -->[vcm_buf]--> VCM

3. Pins
=======

The IP has the pins below. The board parts are off chip, and the testbenches model them with the
values given.

==========  =========  ===============================================  ==========================
Pin         Direction  Function                                         Board part
==========  =========  ===============================================  ==========================
VDD, VSS    supply     1.08 V to 1.32 V
IREF        input      10 uA reference current into the bias tree
IN          input      microphone input, biased to VCM by R_BIAS        C_IN = 4.7 uF from the
                       (100 kOhm on chip)                               200 Ohm source
RET         analog     bottom of the preamp string                      C_RET = 47 uF to VSS
PREOUT      output     preamp output                                    C_PGA = 10 uF to PGAIN
PGAIN       input      PGA input
OUTN, OUTP  output     differential output at VCM, 0.4 Vpp each         ADC: 40 kOhm between them,
                                                                        10 pF from each to VSS
VCMF        analog     filtered 3/8 divider                             C_VCM = 1 uF to VSS
PRE20       logic      requested preamp gain, 0 for 10 dB, 1 for 20 dB
G0 to G2    logic      requested PGA code, 3 dB times the code
CLK         logic      100 kHz clock of the gain control
RST_N       logic      asynchronous reset, active low, to 10 dB + 0 dB
CHOP        logic      1 selects the low-noise mode (section 7), 0 the
                       plain chain; may change at any time
CHOPCLK     logic      chopper clock, 1 MHz, used while CHOP is 1
==========  =========  ===============================================  ==========================

The top cell in cells/coamic.spice joins the analog level (cells/coamic_analog.spice, with zc_cmp
and the chopper driver chop_drv) and the gain-control logic gain_ctl, and has every pin above. The chain and supply testbenches
simulate the top cell with the clock running. The other testbenches simulate the analog level
with the code held at its applied-code inputs, as the logic's registers hold it between changes.

4. Gain
=======

The nominal gain from the source to OUTP minus OUTN is set by PRE20 and G2 G1 G0 as the table below
shows. The 20 dB tap and every PGA tap are exact unit ratios to within 0.041 dB, and the 10 dB tap
sits 0.012 dB low.

==============  ========  =====================  =====================
Code G2 G1 G0   PGA gain  Chain gain, PRE20 = 0  Chain gain, PRE20 = 1
==============  ========  =====================  =====================
000             0 dB      16.02 dB               26.02 dB
001             3 dB      19.02 dB               29.02 dB
010             6 dB      22.02 dB               32.02 dB
011             9 dB      25.02 dB               35.02 dB
100             12 dB     28.02 dB               38.02 dB
101             15 dB     31.02 dB               41.02 dB
110             18 dB     34.02 dB               44.02 dB
111             21 dB     37.02 dB               47.02 dB
==============  ========  =====================  =====================

The gain table against frequency at every setting, and the input-referred noise of every setting at
every corner, come from the chain's noise model and are in the noise model records
(doc/model_records.rst, `make model-records`). The curve below is the model's gain at tt.

.. image:: model_gain_tt.png

5. Gain changes
===============

A change of PRE20 or G is a request. It is taken when the pins have held for two clocks, and it is
applied whole, PRE20 and G on one clock edge, at the next crossing of OUTN through VCM that zc_cmp
reports. zc_cmp switches one comparator delay after the crossing, and the change lands two to three
clocks (20 us to 30 us at 100 kHz) after zc_cmp switches. If no crossing comes within 20 ms, the
request is applied then. The first request after reset is applied at once. The comparator finds the
crossings of a tone 20 dB below full scale at the highest gain with 3 mV of offset. A tone smaller
than the offset at the gain in use (for example 2.5 mV at OUTN at 10 dB + 0 dB) is not seen, and its
change is applied at the time-out, at any phase. doc/gain_control.rst holds the design of the logic
and the comparator.

The logic is run in Icarus as RTL and as its routed netlist (logic bench), and timed after the
OpenROAD flow (flow bench). In the chain bench the routed netlist acts through co-simulation
while every analog block is transistors, at every corner: the first request after reset, a change
at full scale and a change 20 dB below full scale with 3 mV of comparator offset planted
(doc/gain_control.rst, section 5).

The table below gives the time and phase of each change after the nearest crossing of OUTN through
VCM, from the chain bench with 1 kHz and 5 kHz tones in ``make records`` at commit a4f1444
(extracted preamp, every other cell from its schematic, logic co-simulated). The full-scale change
goes from 10 dB + 21 dB to 20 dB + 18 dB, and the small one from 20 dB + 18 dB to 20 dB + 21 dB with
the tone 20 dB below full scale and 3 mV of comparator offset planted (-3 mV at ss_cold and ss_hot,
+3 mV at tt and ff_hot). In every run the first request after reset was applied 65 us after RST_N
rose, on the seventh clock.

============================  =================  =================  =================  =================
Change                        tt                 ss_cold            ss_hot             ff_hot
============================  =================  =================  =================  =================
full scale, 1 kHz             21.4 us, 7.7 deg   31.3 us, 11.3 deg  31.0 us, 11.2 deg  21.4 us, 7.7 deg
-20 dBFS, 3 mV offset, 1 kHz  4.8 us, 1.7 deg    67.0 us, 24.1 deg  66.0 us, 23.8 deg  12.3 us, 4.4 deg
full scale, 5 kHz             29.5 us, 53.0 deg  29.5 us, 53.1 deg  29.2 us, 52.6 deg  29.4 us, 52.9 deg
-20 dBFS, 3 mV offset, 5 kHz  18.3 us, 32.9 deg  38.4 us, 69.2 deg  38.0 us, 68.4 deg  28.1 us, 50.5 deg
============================  =================  =================  =================  =================

The change lands two to three clocks after the comparator switches, so its phase grows with the
tone's frequency. At 5 kHz and full scale OUTN has reached 0.8 of its peak (71 mV of 89 mV) when
the gain steps, so above a few kilohertz a change is little better than one at a random phase. A shorter
latency (a faster clock, or applying the change on the ZC edge) is not built. With the offset of
the low-supply corners the comparator switches late, and the change lands up to 24 deg after the
crossing at 1 kHz.

6. Electrical characteristics
=============================

The figures below come from the CI run of commit 2d90d7e (`.ci/run` on a fresh clone, which ran
`signoff run` on each configuration in signoff/). Every binding row was met at every corner.
signoff/preamp_core.toml and signoff/crossings.toml ended in SIGNOFF PASS, and signoff/coamic.toml
in SIGNOFF OPEN, for the project's own row of the low-noise mode at ss_cold and the planted fault
that needs it (section 7, signoff/pending). In every chain bench pre_ota and pre_fb are simulated
from their netlists extracted from the layout, with each device's parallel fingers joined, and every
other cell from its schematic with estimated wire loads. The model row compares the model with the
transistors. Every chain bench holds zc_cmp on OUTN and VCMF and chop_drv with CHOP low, so the
chopper rests in phase 1. In the chain and supply benches the routed logic acts, co-simulated behind
kit cells as transistors, with the clock running. Each figure is the worst of its bench at that
corner. At the thd bench's reltol=1e-4 a THD near -92 dB is resolved to a few dB only
(doc/design_failures.rst, 8.6).

The supply current counts the logic's input and output cells, which are transistors in the supply
bench, but not its core, which runs in Icarus. The flow's power report of the routed logic at
100 kHz, with its default switching activity, gives 0.42 uW at the slow corner (1.08 V, 125 C) and
0.50 uW at the fast corner (1.32 V, -40 C), about 0.4 uA. This estimate comes from ``make flow`` in
the CI run of commit cdd7cfb, and rtl/ and flow/ are the same at commit 2d90d7e.

The table below gives the chain's rows at each corner.

============================================  ================  =======  =======  =======  =======  =================
Figure                                        Limit             tt       ss_cold  ss_hot   ff_hot   Bench
============================================  ================  =======  =======  =======  =======  =================
Input-referred noise, 20 dB + 21 dB           at most -116 dBV  -119.33  -119.95  -117.95  -118.45  noise
A-weighted input-referred noise (stretch)     at most -124 dBA  -121.98  -122.60  -120.59  -121.08  noise
THD, 1 kHz, 0.8 Vpp, highest gain             at most -80 dB    -92.09   -89.78   -87.85   -96.35   thd
THD over 5 mismatch samples                   at most -80 dB    -91.88                              thd
Loop gain at 20 kHz, least stage and setting  at least 20 dB    24.40    24.94    21.58    22.78    stability
Phase margin, least stage and setting         at least 60 deg   66.39    67.25    67.87    66.19    stability
PGA step error                                at most 0.2 dB    0.051    0.046    0.054    0.060    pga_gain
PGA step error over 30 mismatch samples       at most 0.2 dB    0.062                               pga_gain
Supply current, IREF included                 at most 1.3 mA    1.210                               supply
Chain gain error, 16 settings                 at most 0.3 dB    0.120                               gains
Gain error after a change, logic acting       at most 0.5 dB    0.093    0.077    0.101    0.120    chain
Model against transistors, 16 settings        at most 1.5 dB    0.009    0.044    0.026    0.076    model
============================================  ================  =======  =======  =======  =======  =================

The logic's rows are judged once, on no transistor corner, as the table below shows.

=======================================  ===============  ===================  ======
Figure                                   Limit            Value                Bench
=======================================  ===============  ===================  ======
Failed checks of the logic testbench     at most 0        0, RTL and netlist   logic
Unknown outputs after reset              at most 0        0                    logic
Setup slack, slow and fast, 5 % derate   at least 0 ns    8.426, 9.335 ns      flow
Hold slack, slow and fast, 5 % derate    at least 0 ns    0.377, 0.127 ns      flow
Routing and antenna violations           at most 0        0                    flow
=======================================  ===============  ===================  ======

In the same run the drawn preamp core passed DRC and LVS, with an area of 0.383 mm2 for pre_ota
and 0.017 mm2 for pre_fb, and the extracted core alone met its noise row at 20 dB (at most
-116 dBV, preamp_noise bench) at every corner. The stretch rows of the specification (-122 dBV
unweighted and -124 dBA A-weighted at the highest gain) are missed, by 4.1 dB and 3.4 dB at ss_hot.
The unweighted figure is the first row of the table, and the A-weighted one the second. Noise is
integrated from 20 Hz to 22 kHz with the 200 Ohm source's own noise excluded.

7. Low-noise mode
=================

With CHOP high and a 1 MHz clock on CHOPCLK, pre_ota's input pair and mirror are chopped, so
their flicker noise and offset move to the chopper's rate, above the audio band. With CHOP low,
chop_drv rests in phase 1 (PH1 high, PH2 low), every switch is static and the chain is the plain
one of section 6. CHOP may change at any time. This is the first part of the mode: pga_ota is not
chopped yet, pga_ota and the unity stage still take VCM, and the preamp string and C_RET are as in
the plain chain. signoff/pending lists these parts.

chop_drv makes PH1 while CHOPCLK or CHOP is low and PH2 while both are high, with a gap between
them. Its bench (benches/chop_drv.sp, schematic, commit 851dea6, not a row) drives the real switch
gates of pre_ota and changes CHOP near CHOPCLK's edges 81 times; the post fails on any overlap
above 10 % of the supply and on a phase left on with CHOP low.

======================================  ========  ========  ========  ========
chop_drv                                tt        ss_cold   ss_hot    ff_hot
======================================  ========  ========  ========  ========
gap between the phases at 50 %          8.00 ns   15.15 ns  14.42 ns  6.03 ns
gap between the phases at 10 %          7.41 ns   14.31 ns  13.54 ns  5.54 ns
rise, fall (10 % to 90 %)               0.80 ns,  1.05 ns,  1.11 ns,  0.66 ns,
                                        0.63 ns   1.15 ns   1.06 ns   0.58 ns
duty of PH1, PH2                        48.9 %    48.5 %    48.6 %    49.1 %
current while chopping at 1 MHz         3.36 uA   2.67 uA   2.74 uA   4.78 uA
current at rest                         0.03 uA   0.01 uA   0.02 uA   0.22 uA
======================================  ========  ========  ========  ========

The chop_preamp bench (benches/chop_preamp.sp) runs the preamp at 20 dB with pre_ota and pre_fb
extracted, chop_drv as transistors and the PGA's input at code 7 as load. .ac with the choppers
resting in phase 1 and in phase 2 gives the gain over the band in each phase; 20 us of transient
with 1 mV input steps while resting and while chopping (CHOP rises at 8 us, CHOPCLK at 1 MHz) gives
the resting and chopped gains from the output averaged over whole chopper periods, the ripple at
PREOUT (peak-to-peak over whole periods, mostly the short spike at each clock edge) and the
residual offset between PREOUT and IN. IN rests above VCM by the input pair's gate current through
R_BIAS, which no chopper removes and C_PGA blocks. The figures come from the CI run of commit
2d90d7e; at ss_cold the transient stops at 18.5 us and the phase-2 operating point is found only
by ngspice's fallback, so the row is pending there.

======================================================  ==========  ========  ==========  ==========
chop_preamp                                             tt          ss_cold   ss_hot      ff_hot
======================================================  ==========  ========  ==========  ==========
resting gain, phase 1 against phase 2, 20 Hz to 20 kHz  0.0000 dB   no value  0.0000 dB   0.0000 dB
resting gain                                            19.972 dB             19.957 dB   19.960 dB
chopped gain                                            19.971 dB             19.898 dB   19.948 dB
chopped against resting (row chop_gain, at most 0.1)    0.001 dB              0.059 dB    0.013 dB
ripple at PREOUT, peak-to-peak                          47.7 mV               37.1 mV     58.9 mV
residual offset, chopped, PREOUT against IN             -49 uV                -7 uV       -123 uV
IN against VCM at rest                                  493 uV                205 uV      1503 uV
current drawn from the source while chopping            24.4 nA               20.1 nA     30.2 nA
======================================================  ==========  ========  ==========  ==========

With CHOP high and CHOPCLK running, the supply bench reads 1.2125 mA at tt against 1.2103 mA with
CHOP low (same CI run).

The mode's noise below is an estimate, because ngspice has no periodic noise analysis. It is the
noise bench's .noise run (extracted core, choppers resting in phase 1) less the flicker noise of
pre_ota's chopped devices (pair, cascodes, mirror and its degeneration resistors). Every thermal
part is kept, the switches' among them; the charge that the switches sample is not in it. The
figures come from the CI run of commit 2d90d7e, 20 Hz to 22 kHz, 200 Ohm source noise excluded.

=============================================  ===========  ========  ===========  ===========
Noise at 20 dB + 21 dB                         tt           ss_cold   ss_hot       ff_hot
=============================================  ===========  ========  ===========  ===========
CHOP low (row irn)                             -119.33 dBV  -119.95   -117.95 dBV  -118.45 dBV
CHOP high, estimate                            -120.42 dBV  -121.01   -119.01 dBV  -119.52 dBV
CHOP high, A-weighted, estimate                -123.01 dBA  -123.60   -121.59 dBA  -122.10 dBA
=============================================  ===========  ========  ===========  ===========

The estimate misses the stretch rows (-122 dBV and -124 dBA) by 0.4 dB to 3.0 dB. pga_ota's
flicker noise and the VCM path remain, and the mode's second part (pga_ota chopped, VCMF on the
PGA and the unity stage) is not built yet.

8. Figures that are not rows
============================

The figures below are not rows of the specification. They come from ``make records`` at commit
a4f1444 (records/records.toml, coamic/records.py), on the chain with pre_ota and pre_fb extracted,
zc_cmp on OUTN and VCMF, and every other cell from its schematic, and doc/records.rst holds their
whole table. That build had the pre_ota before chopping. The records have not been run on the
chopped build, and the overload record has not been run yet (signoff/pending). The gain changes of
section 5 come from the same run.

Supply rejection is the chain's signal gain less its gain from VDD to OUTP minus OUTN, at the same
setting (psrr bench, .ac). VCM follows the supply through the VCMF divider, and OUTP minus OUTN
carries twice the PGA gain times VCM, so the rejection is lowest at 217 Hz.

==================================  ========  ========  ========  ========
Figure                              tt        ss_cold   ss_hot    ff_hot
==================================  ========  ========  ========  ========
Supply rejection, 47 dB, 217 Hz     80.1 dB   79.9 dB   80.4 dB   79.5 dB
Supply rejection, 47 dB, 1 kHz      89.4 dB   85.3 dB   86.6 dB   90.2 dB
Supply rejection, 16 dB, 217 Hz     70.1 dB   70.4 dB   70.6 dB   69.3 dB
Supply rejection, 16 dB, 1 kHz      80.9 dB   77.9 dB   78.4 dB   80.6 dB
Supply to output, 47 dB, 217 Hz     -33.1 dB  -32.9 dB  -33.4 dB  -32.5 dB
Start-up time                       2.55 s    2.74 s    2.80 s    2.36 s
==================================  ========  ========  ========  ========

The start-up time runs from a 10 us ramp of the supply and the reference current until VCM is within
5 mV of 3/8 of the supply and RET, PREOUT, OUTN and OUTP are within 5 mV of VCM (startup bench, 4 s
transient). It is set by C_IN through R_BIAS (0.47 s) and C_RET through the preamp string.

For the chopped build THD is given only at the highest gain, 1 kHz and 0.8 Vpp differential output,
as the thd row of section 6, and not at the lowest gain (10 dB + 0 dB), at 10 kHz or against the
output level. At 10 dB + 0 dB and the low supply the distortion of the chopped build is higher than
that of the build before chopping.

9. Curves
=========

The curves below show the input-referred noise density at the highest gain (noise bench, tt,
extracted preamp, and the model against the transistors), and the chain's gain error at the 16
settings (gains bench, tt).

.. image:: noise_tt.png

.. image:: model_noise_tt.png

.. image:: gains_tt.png

The drawn preamp core is shown below (layout/preamp_core.py, `make layout-plots`).

.. image:: layout_pre_ota.png

.. image:: layout_pre_fb.png
