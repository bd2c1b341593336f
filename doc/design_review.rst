=============================
coamic design review findings
=============================

1. Findings of the plan
=======================

The plan was reviewed against the specification before design work began. The table below
holds each finding with its failing case, its severity, the fix taken into the plan and the
test or run that covers it now. Open findings name the later work that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Gains built from whole resistor units round badly (a 120-unit PGA string puts 18 dB
       0.31 dB high), so the step and gain rows fail before mismatch.
     - PGA string of 404 units with taps at 202 167 135 106 81 61 45 33, preamp string of
       60 units with taps at 6 and 19. The 0.2 dB step budget is 0.05 dB rounding, 0.08 dB
       loop gain, 0.05 dB mismatch and 0.02 dB reserve.
     - ``tests/test_budget.py`` (every tap within 0.05 dB of nominal), the pga_gain bench
       printing each code's error, the gains bench at tt with PRE20 low and high.
   * - R2
     - high
     - The pseudo-differential output keeps the PGA's second harmonic, so a lightly biased
       class-A output stage puts THD at -74 dB to -84 dB.
     - THD budget of -90 dB at tt and -86 dB at every corner, each output stage biased at 15
       times its peak load current, out_fb of 2 x 100 kOhm.
     - The thd bench at every corner, printing HD2 and HD3 apart, and its mismatch samples.
       Each op-amp cell states its output-stage current against its peak load.
   * - R3
     - high
     - A failed operating point starts a transient with empty board capacitors, and the
       preamp then needs about 0.5 s to settle, so a short THD run measures a clipped chain.
     - Every transient bench checks the DC it starts from and fails if RET, PREOUT, VCM, OUTN
       or OUTP is more than 5 mV off.
     - The DC check of the thd, supply and chain benches, at every corner.
   * - R4
     - high
     - The chain bench with the gain-control logic acting cannot be built without a clock,
       a reset, a comparator cell and its bias.
     - CLK and RST_N pins, a zc_cmp leaf cell fed from IB_ZC, 20 uA in the budget.
     - zc_cmp is built on IB_ZC and counted in the supply current, and the top cell has CLK
       and RST_N. The chain bench runs the top cell with the routed logic co-simulated at every
       corner (CI run of cdd7cfb).
   * - R5
     - medium
     - Noise-sized pga_ota inputs put about 2 pF on its inverting input behind 15 kOhm at
       0 dB, which costs about 20 degrees of phase margin.
     - PGA string of 40 kOhm, at most 1 pF on pga_ota's inverting input, small tap switches,
       a nulling resistor in every op-amp, a larger area weight for pga_ota.
     - The stability bench at PGA code 0 and preamp 10 dB at every corner, printing the pole
       at each inverting input.
   * - R6
     - medium
     - Weak-inversion thermal noise grows as T squared at a fixed reference current, so the
       noise row fails at 85 C with rppd high.
     - The ss_hot corner, a typical target of -118.5 dBV with 0.5 dB margin at ss_hot.
     - The noise bench at ss_hot, printing pre_ota's thermal and flicker parts apart, and the
       allocation evaluated at tt and ss_hot (``make allocation``).
   * - R7
     - medium
     - At 85 C with the MIM capacitors high and IREF 10 % low, a 3.5 MHz PGA has 19.8 dB of
       loop gain at 20 kHz. Phase margin is worst at -20 C with MIM low.
     - PGA GBW of 5 MHz, stability at ss_hot in CI, the phase-margin crossing outside CI.
     - The stability bench at ss_hot in CI, and at every crossing of ``make crossings``
       (MIM bcs at ss and -20 C, IREF 10 % low at ss_hot and 10 % high at ss and ff at -20 C),
       whose figures doc/crossings.rst holds.
   * - R8
     - medium
     - Clocked logic in a 12 ms THD transient would take hours a run.
     - The logic acts only in the chain bench (one change, 3 ms at most). Every bench has a
       minutes limit from a measured run.
     - The ``minutes`` key of each bench in the sign-off configuration, and the analysis CPU
       time of every bench run, which ``make test`` prints after the sign-off run.
   * - R9
     - low
     - An R_BIAS near the 10 Hz corner loses 0.5 dB through the 200 Ohm source and lets VCM
       noise into IN.
     - R_BIAS of 100 kOhm.
     - The gains and noise benches, both driven from the 200 Ohm source.

2. Findings of the second review
================================

A second reading of the plan found two cases in the gain control. Both hold for the plan
and are kept as rules of the parts that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - S1
     - At 20 dB + 21 dB with a tone 20 dB below full scale, PGAIN carries 1.78 mV peak, so a
       comparator with 3 mV of offset on PGAIN never toggles and a gain change lands at any
       phase after the time-out.
     - zc_cmp compares OUTN with VCM, which crosses at the same instant with up to 11 times
       the signal.
     - zc_cmp compares OUTN with VCMF in the analog level, and its own bench gives its trip
       points and hysteresis at four corners. The chain bench's gain change at -20 dBFS with
       3 mV of offset, at every corner (CI run of cdd7cfb).
   * - S2
     - With PRE20 wired straight to the preamp, a change from 10 dB + 21 dB to 20 dB + 12 dB
       switches the preamp at once while the PGA waits for a crossing, so the chain clips at
       41 dB for up to 20 ms, and reset cannot force the lowest gain.
     - The gain control registers PRE20 and updates it on the same clock edge as the PGA code.
     - The chain bench's full-scale change, 10 dB + 21 dB to 20 dB + 18 dB in one write,
       applied on one clock edge by the routed logic at every corner (CI run of cdd7cfb).

3. Findings of the first-cut chain
==================================

The first-cut chain was reviewed as built, from its leaf netlists, bench decks and figure
code to the logs of a whole sign-off run. The table below holds each finding with its failing
case, its severity, the fix and the test or run that covers it. Findings that belong to the
datasheet or to later work are open.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - THD is -83.3 dB at ss_hot and -82.9 dB at ff_hot (thd bench, schematic), outside
       the plan's -86 dB budget.
       It rests on a cancellation between the gds curvature of pga_ota's NMOS output device
       and a short PMOS source, two unlike devices, and mismatch was sampled at tt only.
     - More low-frequency gain in pga_ota's first stage, so that feedback rather than a
       cancellation holds HD2. NMOS sinks take 7.2 uA of each 10 uA input current, and the
       remaining 2.7 uA passes weak-inversion PMOS cascodes into a small mirror, which gives
       47 dB to 51 dB of first-stage gain. The output stage is a plain PMOS source again.
     - The thd bench at every corner in CI. The thd bench with 5 mismatch samples at ss_hot,
       ff_hot and ff_hot_low in the crossings target (``make crossings``, table in
       doc/crossings.rst), and at ss_hot in signoff/crossings.toml in CI.
   * - L2
     - medium
     - The allocation shared the whole op-amp current between the input pairs, although
       pre_ota's follower (144 uA) and second stage (60 uA) are set by the load. Its
       printed table gave the pair 125 uA and 46475 um2 a device where the cell has 90 uA
       and 37500 um2, so the table did not size the cell.
     - Each output stage carries 15 times its peak load current at full scale, and the bias
       branches and pre_ota's second stage are taken as the cells have them. Only the rest
       of the op-amp budget is shared in closed form between the input pairs. Each cell
       follows the printed table within 10 % or gives the reason beside the device.
     - ``make allocation`` and ``tests/test_allocate.py``. The noise bench's split by block
       at tt and ss_hot, held against the allocation's prediction.
   * - L3
     - medium
     - VCM drives the non-inverting inputs of pga_ota and out_ota, so OUTP minus OUTN
       carries -2G times VCM, as for a signal at PGAIN. Supply ripple reaches VCM through
       the VCMF divider, and vcm_buf gives 5.9 % of the input-referred noise (noise bench
       at tt, schematic).
     - None in the design, because no row of the specification covers it. The datasheet
       will state the supply rejection from a recorded run. A quieter VCM for the PGA and
       the unity stage is later work.
     - The datasheet's section 7, from ``make records`` (psrr bench at the four corners).
   * - L4
     - medium
     - Power-up takes seconds, because C_IN charges through R_BIAS (0.47 s) and C_RET
       through the preamp string (0.24 s). The outputs sit at a rail meanwhile.
     - None in the design, because no row of the specification covers it. The datasheet
       will state the start-up time from a recorded run. A fast-settle mode is later work.
     - The datasheet's section 7, from ``make records`` (startup bench at the four corners).
   * - L5
     - low
     - coamic/post.py holds the figures of every bench in one module, and the model and
       logic benches would add to it.
     - One figure module for each family of benches. post.py keeps the chain's seven
       benches, and the model (model.py), the logic (logicbench.py), the flow (flowbench.py)
       and the datasheet records (records.py) have their own.
     - Reading.

4. Findings of the gain-control design
======================================

The design of zc_cmp, gain_ctl and the chain testbench (doc/gain_control.rst) was reviewed against
the specification before they were built, by working concrete cases through it clock by clock. Some
numbers came from short probe runs of kit devices and cells. The table below holds each finding and
what became of it. The chain testbench with the logic acting is built as doc/gain_control.rst,
section 5, describes it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Z1
     - high
     - After reset the lowest gain is applied. A tone 20 dB below full scale at 41 dB gives
       0.56 mV at OUTN at 10 dB + 0 dB, below a 3 mV offset, so no crossing is seen and the
       first setting waits for the 20 ms time-out.
     - The first request after reset is applied at once, without a crossing. The reset value
       stays the lowest gain.
     - The logic testbench's reset case (pins high, ZC still). The chain testbench starts
       every run in its first setting.
   * - Z2
     - high
     - A change from a low to a high gain is detected at the low gain, so a tone below the
       offset there is changed at the time-out at any phase, with a step of up to the offset
       times the gain ratio less one.
     - Not taken. The specification asks for PRE20 and G to change whole on one edge. The
       datasheet states the detection threshold and the time-out case.
     - The datasheet, section on gain changes.
   * - Z3
     - medium
     - At 38 dB the -20 dBFS tone is 14.2 mV at OUTN, so 3 mV moves a crossing by 34 us,
       early on one slope and late on the other. A one-sided window of 50 us after the
       crossing rejects the early edge, and a request can wait 584 us, over half a period.
     - The testbench bounds the residue at OUTN at the step (half its peak) and the wait
       (half a period, twice the offset's shift and four clocks), and runs both signs.
     - The chain testbench's two offset runs at every corner.
   * - Z4
     - medium
     - ZC high at reset release, against a reset value of 0 in the edge detector, is seen as
       a crossing two clocks later, and a pending request is applied at any phase.
     - The request synchroniser's stages reset to 0000, 1111 and 0000, so no request can be
       pending before the third clock after release, when such a false edge shows and passes.
       The chain testbench releases RST_N half a clock period from a rising edge.
     - The logic testbench's reset case with ZC high. The chain testbench.
   * - Z5
     - medium
     - The logic is about 1500 transistors, and a probe of kit cells took 0.4 s of CPU a clock
       edge. A 3 ms run at 250 kHz (1500 edges) would take over 10 minutes a corner for the
       logic alone.
     - CLK of 100 kHz, runs that start in their first setting, 600 edges in all, and the
       time-out and request sequences covered in Icarus.
     - The CPU time of the chain testbench in the CI log. The transistor runs of the routed
       logic with the extracted preamp spent 2 s to 20 s a clock period before they stopped
       (doc/design_failures.rst, 8.4), so this finding stands open with the chain testbench.
   * - Z6
     - medium
     - An ideal 3 mV source in series with zc_cmp's input, in a copy of the top cell, is an
       ideal source between the IP's blocks and tests a netlist that can drift from the
       product.
     - The offset is a threshold shift on one input device (``alter`` of delvto), on the
       product's own netlist.
     - The chain testbench's offset runs.
   * - Z7
     - low
     - Taking a request after two equal samples needs a copy of the previous sample, which
       the register table lacked.
     - ``request_last`` is added, and the latency is four clocks at most.
     - The logic testbench's skewed-write case, swept across a clock edge.
   * - Z8
     - low
     - No transistor run reaches the time-out, and with zero input the comparator's output
       can rest near the inverter threshold and draw crossover current.
     - About 1 mV of hysteresis in zc_cmp. The time-out is covered in Icarus only, and the
       testbench list says so.
     - The logic testbench's time-out cases. The zc_cmp bench's hysteresis at four corners.
       The supply testbench with the clock running (CI run of cdd7cfb).
   * - Z9
     - low
     - The tail source has 0.16 V at ss, -20 C and 1.08 V, so a short device leaves its
       current 20 % low. The NMOS load's offset and zc_cmp's current were not budgeted.
     - Tail W/L of 20 or more, the load sized for the offset, and 20 uA for the cell in the
       supply current.
     - zc_cmp's sizing comments. The supply testbench at tt.
   * - Z10
     - low
     - A request at 1.5 ms falls on a crossing of the 1 kHz tone, so the step lands at one
       crossing or the next depending on the corner, and 0.4 Vpp was not said to be
       differential.
     - Every request falls midway between two crossings, and the level is 0.4 Vpp
       differential.
     - The chain testbench.

5. Findings of the drawn core, model and logic
==============================================

The drawn preamp core, the noise model, the gain-control logic with its flow and the datasheet
records were reviewed against the specification once they were built, by working the chain's
runs through case by case. The table below holds each finding and what became of it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - M1
     - high
     - The logic acted in no chain run. Three runs of the routed netlist as 1880 transistors
       stopped on a time step too small at clock edges, lost three clocks against Icarus, or
       cost about 2 s of CPU a microsecond.
     - The routed netlist runs in Icarus through d_cosim inside the chain's transient, behind
       its own input and output buffers as transistors, and every analog block stays
       transistors (doc/gain_control.rst, section 5).
     - The chain bench at every corner, the row function (CI run of cdd7cfb).
   * - M2
     - medium
     - An unknown state of the logic becomes dac_bridge's unknown level, which the kit buffer
       can read as a plausible 0 or a half-selected tap, so a logic slip shows as a gain error
       at one corner only.
     - Both adc_bridge thresholds at vdd/2, the unknown level at vdd/2, and a chain post that
       fails when an applied-code pin is more than 10 % of the supply from both rails at a
       falling clock edge.
     - The chain post at every corner (199 samples a run), its pytest case of a pin off a
       rail, and the reset test on the routed netlist in the logic bench.
   * - M3
     - medium
     - At -20 dBFS OUTN is 20 mV peak, so 3 mV of offset moves the detected crossing by tens of
       microseconds, and a 3 mV source in series with OUTN would put an ideal source between
       blocks.
     - A 3 mV threshold shift of zc_cmp's INP device (delvto, set with alter), -3 mV at the low
       supply and +3 mV at the others, with OUTN above the offset plus the hysteresis before
       each change. The time-out stays with the logic bench.
     - The chain bench at every corner. Its post prints OUTN at zc_cmp's switching, which
       shows the planted offset with the cell's own and the follower's.
   * - M4
     - medium
     - The update lands 20 us to 43 us after the crossing, 12 degrees at 1 kHz and far more
       at a few kilohertz, which a 1 kHz bench alone does not show.
     - The records run the chain bench with 1 kHz and 5 kHz tones at every corner, and the
       datasheet states the phase of each change. A shorter latency is margin work.
     - ``make records`` at commit a4f1444, datasheet section 5.
   * - M5
     - low
     - With the logic in Icarus the supply row does not count the logic core, its clock tree
       or its input stages.
     - The input and output buffers are transistors in the supply bench, which runs the top
       cell with the clock running, and the datasheet states the core's current from the
       flow's power report as an estimate.
     - The supply bench (CI run of cdd7cfb), datasheet section 6.
   * - M6
     - low
     - The supply rejection, start-up and THD-against-level records predated zc_cmp, and the
       THD at low levels rested on a constant residual of unknown source.
     - The records were run again on the chain as built, with THD at the lowest and highest
       gain at 1 kHz and 10 kHz at every corner. The residual comes from the extracted
       pre_ota's input pair, written as 1000 one-finger devices (doc/design_failures.rst, 9.1),
       and the datasheet quotes no THD below 0.8 Vpp.
     - ``make records`` at commit a4f1444.
   * - M7
     - medium
     - THD at the highest gain rose from -94.1 dB to -91.8 dB at tt when zc_cmp joined OUTN,
       and kickback of its edges into the shared bias tree was suspected.
     - Kickback was ruled out (0.6 uV on IREF at each edge). The gate charge of zc_cmp's INN
       device on VCM was the cause, so INN is on VCMF (doc/design_failures.rst, 8.6).
     - The thd bench at every corner (CI run of cdd7cfb).

6. Findings of the low-noise mode
=================================

Section 12 of the plan, the low-noise mode, was reviewed twice before its work began: once against
the specification (C1 to C5), and once against the chain as built (D1 to D5). Part 1 of the mode
is built: the chopper driver with its pins, the chopped pre_ota drawn again, and zc_cmp's input
low-pass. The findings of part 2 (pga_ota chopped, the halved string with a larger C_RET, VCMF on
the PGA and unity stage, the chopped chain records) say "not built yet", and signoff/pending holds
them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - C1
     - high
     - A chopped whole-chain transient costs about 2 s a clock edge, so a chopped gain check or
       THD record on the chain is hours a corner, and the residual offset decays over C_RET and
       C_IN, far beyond a short run.
     - The mode is shown in CI on the preamp block alone: the extracted core, the driver as
       transistors and the PGA's input as load, 20 us after the operating point. The residual
       offset comes from the output averaged over whole chopper periods (D2).
     - The chop_preamp bench at every corner, row chop_gain (CI run of 2d90d7e; pending at ss_cold), with its analysis
       time in the CI log. The chopped chain, THD and gain-change records: not built yet.
   * - C2
     - high
     - pga_ota's flicker cannot reach its share by area, so the mode ends near -120.5 dBV at
       ss_hot.
     - Chop pga_ota's pair and mirror too.
     - Not built yet (part 2). The noise bench's split of the mode's estimate at tt and ss_hot
       shows pga_ota's part as it is now.
   * - C3
     - medium
     - The chopper ripple at OUTN moves the crossing that zc_cmp reports.
     - A second-order low-pass of two 200 kOhm rppd and 5 pF MIM sections ahead of zc_cmp's
       pair, 4 mV peak-to-peak of 1 MHz triangle down to 0.057 mV to 0.104 mV at the gate
       against 0.80 mV to 1.14 mV of hysteresis.
     - The zc_cmp bench with the rippled tone at the four corners (commit cef50d1,
       doc/gain_control.rst, section 3.1); the chain bench keeps its -20 dBFS change with 3 mV
       of offset planted (CI run of 2d90d7e, all four corners). The chopped -20 dBFS gain change as a record: not
       built yet.
   * - C4
     - low
     - Halving the preamp string puts the 20 dB setting's C_RET corner at 13.5 Hz.
     - C_RET of 100 uF with the halved string.
     - Not built yet (part 2): the string is whole and C_RET is 47 uF.
   * - C5
     - low
     - Raising CLK to 1 MHz for the chopper cuts the time-out to 2 ms.
     - CHOPCLK is its own pin and CLK stays at 100 kHz. CHOP and CHOPCLK go to chop_drv alone and
       never enter gain_ctl, so the logic has no CHOP to reset.
     - The chain and supply benches (CLK at 100 kHz, CHOP held low, CI run of 2d90d7e); the supply
       bench's idd_chop_ma with CHOPCLK running; the chop_drv bench with CHOP changed near the
       clock's edges.
   * - D1
     - high
     - The demodulator's NMOS switches at the mirror's level get too little drive.
     - The mirror is 1000/4 um with 480 Ohm of degeneration, its node at 0.343 V at ss_cold and
       0.281 V at ss_hot. The demodulator switches keep 0.74 V of gate drive at ss_cold, with
       66 Ohm to 68 Ohm and 221 mV to 224 mV above threshold; the input switches 18.5 Ohm.
     - The pre_ota_op bench at ss_cold and ss_hot in each phase (schematic, the pre_ota of commit 2d90d7e): pair drain margin 130 mV and 83 mV, cascodes 189 mV and 146 mV, mirror 158 mV and
       52 mV.
   * - D2
     - medium
     - A demodulator at the pair's drains loads the first stage and leaves a residual offset.
     - PMOS cascodes (1920/1 um, replica biased) hold the pair's drains, and the demodulator
       switches only their drains. The second stage's input device is cascoded at the replica
       level, so it matches the mirror's VGS: the step between the two swapped nodes is 3.44 mV
       at ss_cold and 2.37 mV at ss_hot.
     - The chop_preamp bench at every corner (gains in each resting phase from .ac, chopped gain
       and residual offset from the averaged transient, CI run of 2d90d7e).
   * - D3
     - medium
     - The noise table left out the input chopper's switches and the sampled gate charge.
     - The mode's estimate keeps every switch's thermal noise and takes out only the flicker of
       the chopped devices. The sampled gate charge is not in it (no periodic noise analysis).
     - The noise bench's irn_chop_dbv and irn_chop_dba at the four corners and its split at tt
       and ss_hot (extracted core, CI run of 2d90d7e).
   * - D4
     - medium
     - A quieter VCM cannot come from an on-chip filter.
     - pga_ota's and out_ota's non-inverting inputs take VCMF.
     - Not built yet (part 2).
   * - D5
     - medium
     - A 100 us chopped bench with a tone costs 27 to 53 minutes for four corners.
     - 20 us after the operating point with 1 mV input steps, and the gain over the band from .ac
       with the choppers resting in each phase.
     - The chop_preamp bench's analysis time at every corner in the CI log of 2d90d7e.
