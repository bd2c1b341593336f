# coamic

coamic is a single-channel microphone preamplifier and programmable-gain chain for the audio ADC
of a portable single-cell chip, on IHP SG13G2 with sg13_lv devices. It runs from 1.08 V to 1.32 V
and from -20 C to 85 C, and drives the ADC differentially at 0.8 Vpp. Its main figure is the
input-referred noise at the highest gain (20 dB + 21 dB). The noise budget is shared across the
three op-amps in closed form from the kit's own device sweeps, after the resistor and VCM noise
have been taken off.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the function, pins, gain table and
every figure at every corner with the run that made it.

## 1. Block diagram

The signal passes a non-inverting preamp (10 dB or 20 dB), an inverting PGA (0 dB to 21 dB in
3 dB steps) and an inverting unity stage. OUTP and OUTN form the differential output, so the
chain gain is the preamp gain plus the PGA gain plus 6.02 dB. gain_ctl applies a requested gain at
a zero crossing of OUTN that zc_cmp reports. With CHOP high, chop_drv chops pre_ota's input pair
and mirror at the rate of CHOPCLK (the low-noise mode, section 6); with CHOP low the chain is the
plain one.

```
            C_IN                 C_PGA
  mic o--||--+-- IN      PREOUT --||-- PGAIN
             |           |               |
          R_BIAS      +--------+      +--------+  taps    +---------+
           to VCM  -->| preamp |----->|  PGA   |<---------| pga_dec |<-- GA[2:0]
                      |pre_ota |      |pga_ota |          +---------+
                      |pre_fb  |      |pga_fb  |                ^
                      +--------+      +--------+                |
                        |  ^ ^ PH1 PH2   |                       |
                 RET --||--  |  |        +--OUTN--> unity stage --> OUTP
                    C_RET  +------+      |                       |
           CHOP, CHOPCLK-->|chop_ |      +--> zc_cmp --ZC--> gain_ctl <-- PRE20 G[2:0] CLK RST_N
                           | drv  |                              | PRE20A
                           +------+                              +--> preamp
  IREF -->[bias]--> one current per op-amp, vcm_buf and zc_cmp
  VDD -->[3/8 divider]-- VCMF --||-- C_VCM      VCMF -->[vcm_buf]--> VCM
```

## 2. Results

The figures below come from the CI run of commit 2d90d7e, `.ci/run` on a fresh clone with the
shared folder beside it (34.3 minutes on 8 cores, over the 30 minutes aimed at; signoff/pending),
which ran `signoff run` on each configuration in signoff/ and passed. crossings and preamp_core
ended in SIGNOFF PASS. coamic ended in SIGNOFF OPEN: every binding row was met at every corner,
and what failed is on the pending list, the project's row chop_gain at ss_cold and the planted
fault that needs it (section 6). The build before it, commit 62756a9, found no valid operating
point at ss_cold in five benches; chop_drv's sense loop was the cause (doc/design_failures.rst,
9.6).

In every chain bench pre_ota and pre_fb are simulated from their netlists extracted from the
layout (with each device's parallel fingers joined), and every other cell from its schematic with
estimated wire loads. Only the model row comes from the model, held against the transistors. Every
chain bench holds zc_cmp on OUTN and VCMF and chop_drv with CHOP low, so the chopper rests in
phase 1 and the chain is the plain one. In the chain and supply benches the routed logic acts,
co-simulated in Icarus behind kit cells as transistors, with the clock running.

The chain bench applies the first request after reset at once, a change at full scale and a change
20 dB below full scale with 3 mV of comparator offset planted, at every corner. Its row is the gain
error of each setting after its change, and the time and phase of each change are in the datasheet
(section 5). At reltol=1e-4 the thd bench resolves a THD near -92 dB to a few dB only. The supply
current does not count the logic core, which the flow estimates at 0.4 uA. The row chop_gain is the
project's own: the chopped preamp bench (section 6), with CHOP high and CHOPCLK at 1 MHz.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Input-referred noise, 20 dB + 21 dB | at most -116 dBV | -119.33 | -119.95 | -117.95 | -118.45 | noise |
| THD, 1 kHz, 0.8 Vpp, highest gain | at most -80 dB | -92.09 | -89.78 | -87.85 | -96.35 | thd |
| THD over 5 mismatch samples | at most -80 dB | -91.88 | | | | thd |
| Loop gain at 20 kHz, least of every stage and setting | at least 20 dB | 24.40 | 24.94 | 21.58 | 22.78 | stability |
| Phase margin, least of every stage and setting | at least 60 deg | 66.39 | 67.25 | 67.87 | 66.19 | stability |
| PGA step error | at most 0.2 dB | 0.051 | 0.046 | 0.054 | 0.060 | pga_gain |
| PGA step error over 30 mismatch samples | at most 0.2 dB | 0.062 | | | | pga_gain |
| Supply current, IREF included | at most 1.3 mA | 1.210 | | | | supply |
| Chain gain at all 16 settings | at most 0.3 dB | 0.120 | | | | gains |
| Gain change during a 1 kHz tone | at most 0.5 dB | 0.093 | 0.077 | 0.101 | 0.120 | chain |
| Model against transistors, 16 settings | at most 1.5 dB | 0.009 | 0.044 | 0.026 | 0.076 | model |
| Logic testbench, failed checks (RTL and routed netlist) | at most 0 | 0 | | | | logic |
| Unknown outputs after reset | at most 0 | 0 | | | | logic |
| Setup slack, slow and fast, 5 % derate | at least 0 ns | 8.426, 9.335 | | | | flow |
| Hold slack, slow and fast, 5 % derate | at least 0 ns | 0.377, 0.127 | | | | flow |
| Routing and antenna violations | at most 0 | 0 | | | | flow |
| Chopped gain against resting gain (project row chop_gain, pending at ss_cold) | at most 0.1 dB | 0.001 | no value | 0.059 | 0.013 | chop_preamp |
| Input-referred noise (stretch) | at most -122 dBV | -119.33 | -119.95 | -117.95 | -118.45 | noise |
| A-weighted input-referred noise (stretch) | at most -124 dBA | -121.98 | -122.60 | -120.59 | -121.08 | noise |

The logic's rows are judged once, on no transistor corner. The same run held the two crossings
that are rows of signoff/crossings.toml, and caught four of the five planted faults: the nulling
resistor left out of pre_ota (phase margin), the decoder's code inputs wired most significant bit
first (model row), the pair's well taps tied to VDD in the layout (LVS) and the time-out compare off
by one (logic testbench). The demodulator's phases swapped in pre_ota's schematic and layout
(chop_gain) could not be judged while chop_gain gives no value at ss_cold; a run of the chop_preamp
bench at tt on a copy patched at commit 57406f1 read 18.9 dB of gain error against 0.1 dB allowed.
The stretch rows are missed, as signoff prints and gates nothing on; the low-noise
mode's estimate for them is in section 6. doc/crossings.rst holds the crossings of the ranges from
`make crossings`, and doc/design_failures.rst the design failures met.

![Input-referred noise density at tt](doc/noise_tt.png)

![Chain gain error at tt](doc/gains_tt.png)

The two curves come from the typical run of `make` and are drawn by `make plots`
(coamic/plots.py).

Rows that are not met or parts not built yet stand in signoff/pending, each with its reason.

## 3. Pins

The IP has the pins below. The board parts are off chip, and the testbenches model them with the
values given.

| Pin | Direction | Function | Board part |
|---|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V | |
| IREF | input | 10 uA reference current into the bias tree | |
| IN | input | microphone input, biased to VCM through R_BIAS = 100 kOhm | C_IN = 4.7 uF from the 200 Ohm source |
| RET | analog | bottom of the preamp string | C_RET = 47 uF to VSS |
| PREOUT | output | preamp output | C_PGA = 10 uF to PGAIN |
| PGAIN | input | PGA input | |
| OUTN, OUTP | output | differential output at VCM, 0.4 Vpp on each | ADC: 40 kOhm between them, 10 pF from each to VSS |
| VCMF | analog | filtered 3/8 divider | C_VCM = 1 uF to VSS |
| PRE20 | logic | 0 gives 10 dB, 1 gives 20 dB | |
| G0, G1, G2 | logic | PGA code, gain 3 dB times the code | |
| CLK | logic | 100 kHz clock of the gain control | |
| RST_N | logic | asynchronous reset, active low, to 10 dB + 0 dB | |
| CHOP | logic | 1 selects the low-noise mode (section 6), 0 the plain chain; may change at any time | |
| CHOPCLK | logic | chopper clock, 1 MHz, used while CHOP is 1 | |

The top subcircuit coamic (cells/coamic.spice) has the ports VDD VSS IREF IN RET PREOUT PGAIN OUTN
OUTP VCMF PRE20 G0 G1 G2 CLK RST_N CHOP CHOPCLK, in this order. It joins the analog level
coamic_analog, which holds zc_cmp on the bias output IB_ZC and chop_drv on CHOP and CHOPCLK, to the
gain-control logic gain_ctl. CHOP and CHOPCLK go to chop_drv alone, and CLK stays at 100 kHz. The chain and supply
benches simulate the top cell with the clock running, and the other benches simulate
coamic_analog with the code held at its PRE20A and GA inputs. Every chain bench holds CHOP and
CHOPCLK low through the board's 1 kOhm, except the supply bench, which also runs CHOPCLK with CHOP
high for a while; the chop_preamp bench runs the mode on the preamp block.

The gain from the source to OUTP minus OUTN is set by PRE20 and the code G2 G1 G0 as the table
below shows. The 20 dB tap and every PGA tap are exact unit ratios to within 0.041 dB, and the
10 dB tap sits 0.012 dB low.

| Code G2 G1 G0 | PGA gain | Chain gain, PRE20 = 0 | Chain gain, PRE20 = 1 |
|---|---|---|---|
| 000 | 0 dB | 16.02 dB | 26.02 dB |
| 001 | 3 dB | 19.02 dB | 29.02 dB |
| 010 | 6 dB | 22.02 dB | 32.02 dB |
| 011 | 9 dB | 25.02 dB | 35.02 dB |
| 100 | 12 dB | 28.02 dB | 38.02 dB |
| 101 | 15 dB | 31.02 dB | 41.02 dB |
| 110 | 18 dB | 34.02 dB | 44.02 dB |
| 111 | 21 dB | 37.02 dB | 47.02 dB |

## 4. Cells

Every leaf is a hand-written SPICE subcircuit in cells/, with the reason for each size beside
the device. The leaves that are not drawn carry their estimated wire loads in a marked block.
pre_ota and pre_fb are drawn (section 5) and are simulated from their extracted netlists, so
they carry none. The levels preamp, pga, outinv, coamic_analog and coamic only connect leaves.

| Cell | Function | Current at tt |
|---|---|---|
| bias | self-cascode NMOS mirror tree, 10 uA to each block | 60 uA with IREF |
| vcm_buf | 3/8 rppd divider and PMOS-input follower | 51 uA |
| pre_ota | low-noise PMOS-input op-amp, chopped: input chopper, cascoded pair, demodulator and swapped mirror, two stages and an NMOS follower, drawn | 544 uA |
| pre_fb | 60-unit rppd string, taps at 6 and 19 units, tap switches, R_BIAS, drawn | 0 |
| pga_ota | PMOS-input two-stage Miller op-amp with a current-bled cascoded first stage | 330 uA |
| pga_fb | 404-unit rppd string, taps at 202 167 135 106 81 61 45 33 units, switches at INN | 0 |
| pga_dec | 3-to-8 decoder of kit standard cells, S and SB from gates of equal depth | static 20 nA |
| out_ota | PMOS-input two-stage Miller op-amp | 247 uA |
| out_fb | two 100 kOhm rppd resistors | 0 |
| zc_cmp | zero-crossing comparator, OUTN against VCMF: second-order RC low-pass, PMOS pair, NMOS stage, about 0.9 mV of hysteresis | 18 uA, IB_ZC's 10 uA included |
| chop_drv | two-phase non-overlapping chopper driver for pre_ota's switches, resting in phase 1 with CHOP low | 3.4 uA at 1 MHz, 0.03 uA at rest |
| gain_ctl | the routed gain-control logic, co-simulated in Icarus behind kit buffer cells as transistors | 0.4 uA, estimated by the flow |

pga_fb.spice is written by cells/pga_fb.py, and a test holds the two equal. gain_ctl runs the
routed netlist of the logic (`make flow` compiles it with the kit's cell models into an Icarus
image) through ngspice's d_cosim, while every analog block stays transistors. Its pins pass the
routed netlist's own input and output buffers, simulated as transistors, and the clock pin carries
the gate capacitance of the clock tree's root buffer (doc/gain_control.rst, section 5). Three cells differ
from the plan. pre_ota buffers its second stage with an NMOS source follower, because the 2 kOhm
signal load would otherwise leave it 52 dB of open-loop gain. pga_ota bleeds 7.2 uA of each
10 uA input current to VSS at the input devices' drains and passes the remaining 2.7 uA through
weak-inversion PMOS cascodes, whose gates sit at VDD/5, into a small NMOS mirror. The lv NMOS has
a large gds and the first-stage output sits too low for an NMOS cascode, so this low mirror
current is what sets the first stage's 47 dB to 51 dB of gain, and feedback alone holds the
output stage's second harmonic. out_fb has a VSS port for the rppd body.

## 5. Layout

layout/preamp_core.py draws pre_ota and pre_fb with gdstk (`make layout`, GDS in build/layout).
Every device is a row of fingers. Each net of a row has one Metal2 track, and every track runs
left into a channel of Metal3 columns, one for each net. The rows and channel are placed by the
script itself, and no router is used. The ports are labelled on their Metal3 columns.

Every row of pre_ota is centred on the axis of its input pair. The input pair is ten rows of
50 fingers (30/2.5 um) a device, with ABAB rows alternating with BABA rows, so both devices share
one centroid. Poly dummies close each row, and well taps on the common source run above and below
every row within the latch-up rule's 20 um. The gate tracks of g1 and g2 change sides from row to
row, so both gates see the same neighbours. The four input switches form one island of 96
fingers, in which each switch shares its diffusions with the next in the order INP, g1, INN, g2
and the second half mirrors the first. All four switches therefore share one centroid.

The cascodes sit in one row, each in a well tied to its own source, with the replica cascode
between them on the axis. The demodulator switches (XSD3 XSD1 and XSD2 XSD4) and the mirror are
mirrored about the axis, the mirror as two rows with XM3 beside XM4 over XM4 beside XM3. The
mirror's 16 degeneration units alternate between s3 and s4 in one row, mirrored about the axis too, beside the
units of the second stage. PH1 and PH2 run above the switch rows behind the dummies' VSS track.
The Metal3 columns of the channel are ordered so that each net the choppers swap has the same kind
of neighbours as its twin, a bias net or the common source. The 146 pF Miller capacitor is 27
MIM squares of 60 um in a 4 x 7 array with its top right place empty, because the kit allows at
most 5625 um2 a device.

pre_fb's 60 string units sit in one row with two dummies at each end. The six units from RET are
at its centre and the next 13 on both sides of them, so the three parts of the string share a
centroid within one unit.

The table below gives the checks of the drawn core, from `signoff run signoff/preamp_core.toml`
in the CI run of commit 2d90d7e. A finger of a device counts as one extracted device; `make
extraction` then joins the parallel fingers of each device for the benches (28 devices in pre_ota).

| Cell | Area | DRC | LVS | Extracted devices |
|---|---|---|---|---|
| pre_ota | 353 um x 1085 um (0.383 mm2) | clean | match | 1556 |
| pre_fb | 335 um x 50 um (0.017 mm2) | clean | match | 107 |

![pre_ota](doc/layout_pre_ota.png)

![pre_fb](doc/layout_pre_fb.png)

The two views are drawn by `make layout-plots` (layout/render.py, with the klayout module of
$PYTHON_EXE).

## 6. Low-noise mode

With CHOP high and a 1 MHz clock on CHOPCLK, pre_ota is chopped, so its flicker noise and offset
move to the chopper's rate and its harmonics, above the audio band. With CHOP low the driver rests
in phase 1 with every switch static, and the chain is the plain one on which every row above is
met. CHOP may change at any time. This is the first part of the mode: pga_ota is not chopped yet,
and signoff/pending lists the parts not built.

chop_drv makes two non-overlapping phases from CHOPCLK. Each phase is commanded only once the other
phase has been read off at its output buffer's input, and an RC sets the gap, so a change of
CHOP near a clock edge still ends in a whole phase (chop_drv bench). pre_ota's input chopper is four
240/0.13 um NMOS switches at VCM (18.5 Ohm at ss_cold). The PMOS pair (157.5 uA a side) drives
replica-biased PMOS cascodes, and four 40/0.13 um switches at the cascodes' drains both demodulate
the current and swap the diode and output sides of the mirror, a 1000/4 um NMOS pair with 480 Ohm
of rppd degeneration near weak inversion, so every switch there keeps 0.74 V of gate drive at
ss_cold. The second stage's input device sits at the replica level, so it matches the mirror's VGS.
The Miller capacitor is 146 pF and the nulling resistor 3.0 kOhm. zc_cmp's input has a
second-order low-pass of two 200 kOhm and 5 pF sections, which takes a 4 mV peak-to-peak 1 MHz
ripple on OUTN to at most 0.104 mV at its pair.

The chop_preamp bench (benches/chop_preamp.sp) runs the preamp at 20 dB with the extracted core,
chop_drv as transistors and the PGA's input at code 7 as load: .ac with the choppers resting in
phase 1 and in phase 2, then 20 us of transient with 1 mV input steps while resting and while
chopping, read from the output averaged over whole chopper periods. The residual offset is taken
between PREOUT and IN; IN itself rests above VCM by the input pair's gate current through R_BIAS
(in_dc), which no chopper removes and C_PGA blocks. The ripple is the peak-to-peak at PREOUT over
whole periods, and most of it is the short spike at each clock edge. The figures come from the CI
run of commit 2d90d7e (extracted core). At ss_cold the transient stops on a time step too small at
18.5 us, and the phase-2 operating point is found only by ngspice's fallback (doc/design_failures.rst,
9.6); the row is pending there.

| chop_preamp | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Resting gain, phase 1 against phase 2 (.ac, 20 Hz to 20 kHz) | 0.0000 dB | no value | 0.0000 dB | 0.0000 dB |
| Resting gain | 19.972 dB | | 19.957 dB | 19.960 dB |
| Chopped gain | 19.971 dB | | 19.898 dB | 19.948 dB |
| Chopped against resting (row chop_gain, at most 0.1 dB) | 0.001 dB | | 0.059 dB | 0.013 dB |
| Ripple at PREOUT, peak-to-peak | 47.7 mV | | 37.1 mV | 58.9 mV |
| Residual offset, chopped, PREOUT against IN | -49 uV | | -7 uV | -123 uV |
| IN against VCM at rest (pair's gate current through R_BIAS) | 493 uV | | 205 uV | 1503 uV |
| Current drawn from the source while chopping | 24.4 nA | | 20.1 nA | 30.2 nA |

The noise of the mode is an estimate, because ngspice has no periodic noise analysis: the noise
bench's .noise run, with the choppers resting in phase 1, less the flicker noise of pre_ota's
chopped devices (pair, cascodes, mirror and its degeneration resistors); the switches' thermal
noise is kept, and the sampled charge of the switches is not in it. From the same CI run:

| Noise at 20 dB + 21 dB | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| CHOP low (row irn) | -119.33 dBV | -119.95 dBV | -117.95 dBV | -118.45 dBV |
| CHOP high, estimate (irn_chop_dbv) | -120.42 dBV | -121.01 dBV | -119.01 dBV | -119.52 dBV |
| CHOP high, A-weighted, estimate (irn_chop_dba) | -123.01 dBA | -123.60 dBA | -121.59 dBA | -122.10 dBA |

The estimate misses the stretch rows (-122 dBV, -124 dBA) by 0.4 dB to 3.0 dB: pga_ota's flicker
and the VCM path, which part 2 of the mode takes on, remain. The supply bench reads 1.2125 mA with
CHOP high and CHOPCLK running against 1.2103 mA with CHOP low (tt, same run); chop_drv itself draws
2.7 uA to 4.8 uA while chopping and 0.01 uA to 0.22 uA at rest (chop_drv bench, schematic, commit
851dea6, datasheet section 7).

## 7. Noise budget

At 20 dB + 21 dB the resistor noise of the strings and switches is taken off first, then the VCM
path (1.3e-13 V2 at the input). The rest is shared among the three op-amps in closed form,
P_i = P_T sqrt(K_i/G_i) / sum of sqrt(K_j/G_j), with G_i the power gain ahead of stage i. Thermal
power is shared against drain current with K_T and flicker power against gate area with K_f,
both fitted from the kit's own sg13_lv sweeps (the flicker exponent fits to 1.00). Each output
stage carries 15 times its peak load current at full scale (pre_ota 9.0 uA, pga_ota 17.45 uA,
out_ota 12 uA), and the bias branches and pre_ota's second stage are taken as the cells have
them. Only the remaining 298 uA is shared between the input pairs in closed form. pga_ota's
inverting input may carry at most 1 pF, so its flicker share is held at what that area allows and
the rest goes to pre_ota. `make allocation` prints the table, and the cells cite it. Where a cell
differs from the table by more than 10 %, the comment beside its input pair gives the reason.

## 8. Use

Two commands cover the work. The first builds the device tables from kit sweeps, runs the
allocation, draws the preamp core, takes the gain-control logic through the flow into its Icarus
image, runs every bench at the typical corner without the mismatch samples, and prints the
results table. The benches run side by side on one ngspice thread each, with no more jobs than
the machine has cores, and those in which the logic does not act run while the flow does. The
command fails after printing the table if a row was missed, not measured or not run. The second is the test command that CI runs: the pytest suite, then `signoff run`
on each configuration in signoff/, the configurations side by side, with the analysis CPU time of
every bench run.

```
make          # tables, allocation, layout, flow, every bench at tt, results table
make test     # pytest, then signoff run on each configuration
```

Both commands set up the pinned Python packages in build/venv themselves (`make venv`), so a
fresh machine needs only the tools below. `make` took 439 s on a fresh clone of commit 4aceea1 with
an empty HOME on 8 cores, over the 5 minutes aimed at (signoff/pending).

More targets are run by hand and their results committed, because they take too long for CI.
`make crossings` runs the benches at the crossings of the specification's ranges and rewrites
doc/crossings.rst. `make model-records` runs the model bench at the four corners and rewrites
doc/model_records.rst with the noise of every setting and the gain against frequency.
`make records` runs the supply-rejection, start-up and THD benches (1 kHz and 10 kHz, lowest
and highest gain), the chain bench with 1 kHz and 5 kHz tones and the recovery from overload
(with the logic acting and with the code held) at the four corners, and THD against output level
at tt, and rewrites doc/records.rst. `make plots` redraws the curves of
section 2 from the typical run, and `make layout-plots` redraws the layout views of section 5.
`make flow` takes the gain-control logic through the OpenROAD flow and compiles the routed
netlist into the Icarus image that the chain and supply benches co-simulate (CI runs it too), and
`make logic` runs its Icarus testbenches.

The project needs `signoff`, the sign-off command, besides ngspice (with XSPICE's d_cosim and its
Icarus library ivlng) and the IHP SG13G2 kit under $PDK_ROOT, Magic, netgen and KLayout for the
drawn core, Icarus Verilog, Yosys and OpenROAD-flow-scripts under $FLOW_HOME for the logic, and
Python 3.11.
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
signoff/pending lists every row that is not met yet and every part that is not built, each with
its reason, and CI prints it at the end.
