=======================
coamic design failures
=======================

Each note gives a failure met while the first cut was designed, its cause and its fix. The
figures come from block or whole-chain schematic runs at the corner named.

1. Preamp
=========

1.1 Plain two-stage Miller op-amp
---------------------------------
The 2 kOhm signal load (5 kOhm string in parallel with the 3.3 kOhm PGA input at code 7) pulled
the second-stage gain of a plain two-stage pre_ota down to about 1.8. Open-loop gain was 52 dB
and the 20 dB setting came out 0.22 dB low at tt. An NMOS source follower now buffers the
second stage, which raises the open-loop gain to 75.5 dB. The Miller capacitor was resized for
the follower's gain of 0.75.

1.2 Tail headroom at ss_cold
----------------------------
The first PMOS mirror unit had 0.27 V of saturation voltage, so pre_ota's tail had no margin at
1.08 V and -20 C with VCM at 0.405 V. Wider 30 um unit fingers bring it to 0.12 V.

1.3 Load gate voltage at ss_hot
-------------------------------
Short NMOS mirror loads reached a gate voltage of 0.585 V at ss_hot and put the input device in
triode (96 mV across it), so the gain came out 0.45 dB high. Loads of 135/24 um sit at 0.49 V
with the same noise.

1.4 Input-pair shape
--------------------
A 30000/1.25 um input device put 7.5 pF of gate-drain capacitance on the first-stage output,
which lowered the second pole and the pole of the nulling resistor. A 15000/2.5 um device of
the same area fixes it.

1.5 Fixed nulling resistor at ff_hot
------------------------------------
1/gm of the second stage rises at high temperature, so with 2.9 kOhm of nulling resistance the
phase margin at ff_hot was 61.5 degrees. 4.44 kOhm places a left-half-plane zero near 0.8 MHz
and gives 69.6 degrees.

1.6 Follower sink ratio
-----------------------
A 2 um NMOS diode finger against 4 um output fingers gave a 31:1 mirror ratio where 28:1 was
drawn, because of the narrow-width effect. Equal finger widths fix it.

1.7 Follower upper swing at ss_cold
-----------------------------------
A follower of 0.5 um length clipped the top of the swing at ss_cold (THD 0.39 %). A 2 um device,
whose threshold is about 60 mV lower, together with the wider PMOS unit brings THD to 0.023 %.

1.8 Chopped first stage
-----------------------
The chopped pre_ota met the failures below on its way to the first cut. Each row names the
bench (schematic) that showed it, and the figures are at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - Open-loop gain 51 dB at ff_hot, chain gain 0.22 dB low there, loop gain at 20 kHz
       18.9 dB at 20 dB (stability)
     - A 2400/2 um mirror with 560 Ohm of degeneration sat at 0.16 V at ff_hot, with
       0.085 V across each device. Its output resistance fell to 6 kOhm and the first stage to
       22 dB, and XM7's noise reached the input (1.7e-13 V2).
     - 1000/4 um mirror with 480 Ohm (node 0.34 V at ss_cold, 0.20 V at ff_hot) and an NMOS
       cascode on the second stage: open-loop gain 74.5 dB to 80.5 dB over the corners
   * - First-stage output 10 mV to 18 mV below the mirror node (pre_ota_op)
     - XM6 replicated the mirror at 0.85 V of drain-source against the mirror's 0.16 V, and
       drain-induced barrier lowering moved its gate voltage.
     - XMC6 holds XM6's drain at the replica level, which leaves 1.1 mV to 3.4 mV
   * - Pair drain margin 42 mV at ss_hot (pre_ota_op)
     - The 960/0.5 um cascodes needed 17 mV more gate drive than their replica, and the
       replica's 5 uA sink ran at 0.09 V to 0.12 V and passed about 4.3 uA.
     - 1920/1 um cascodes, 38 mV less gate drive, with 49 kOhm: pair margin 83 mV to 130 mV,
       cascode margin 146 mV to 206 mV
   * - Phase margin 40 deg at ss_cold and 10 dB with Rz = 3.6 kOhm, 61 deg at ff_hot with
       2.8 kOhm (stability)
     - 1/gm of the degenerated second stage grows with temperature while rppd tracks only the
       process, so the zero moves from below the crossover at ss_cold to above it at ff_hot.
     - 3.0 kOhm: 83.3 deg at ss_cold and 67.2 deg at ff_hot. A zero that tracks 1/gm is left
       for later.
   * - Residual offset and input current of the chopped preamp (a 20 us probe deck, since
       replaced by the chop_preamp bench, tt)
     - Channel charge of the input switches. With 270 um switches the preamp drew 0.13 uA from
       IN and showed -86 uV of offset of its own; with 136 um it drew 0.05 uA and showed -33 uV.
     - 240 um switches, 18.5 Ohm at ss_cold: 0.11 uA and -74 uV at tt, 0.19 uA and -138 uV at
       ff_hot. Not closed, because the pumped current sets 5 mV to 19 mV of DC at IN through
       R_BIAS over the corners.
   * - THD at tt -92.07 dB against -97.14 dB before chopping (thd)
     - HD2 at PREOUT is 233 nV against 194 nV (-97.6 dBc against -99.3 dBc), but it now adds in
       phase to the PGA's, so HD2 on OUTN rose from 5.4 uV to 7.8 uV. It falls 18 dB at an
       eighth of the level, so it is the circuit's and not a residual of the simulation. Its
       source in the preamp was not found.
     - Not closed. The limit is -80 dB.
   * - The thd bench's mismatch sample 4 at tt stopped at 2.0 ms on a time step too small at
       the reference node (thd, 5 samples), where the cell before chopping ran all five
     - Not found. A copy of the deck with gmin=1e-13, or with trtol=1, ran through and read
       -91.76 dB.
     - Not closed. The other four samples read -92.27 dB to -91.77 dB.
   * - The probe deck stopped at 16.5 us at tt on a time step too small at the supply branch
     - The default 1 pA current tolerance, which the thd deck had already left
     - abstol=1e-9 in the deck, as in the thd deck

2. PGA and unity stage
======================

2.1 Narrow mirror loads
-----------------------
2/12 um NMOS loads in pga_ota needed 0.8 V of gate voltage, which pushed the INN input device
into triode. Loads with a width-to-length ratio of 1 or more fix it.

2.2 Capacitance on the inverting input
--------------------------------------
A wide, short pair (1280/0.5 um) put 2.6 pF on INN, because the drain overlap is multiplied by
the gain to the mirror node (about 2.75). A 320/1 um pair with width-to-length 4 loads brings
that gain to about 1 and INN to 0.80 pF, inside the 1 pF bound.

2.3 Strong-inversion mirror loads
---------------------------------
At 85 C the output device's gate voltage fell to 0.29 V while the mirror's saturation voltage
rose to 0.35 V. At ff_hot the mirror went into triode, open-loop gain fell to 50 dB and THD to
-59 dB. Width-to-length 4 loads leave 50 mV of margin.

2.4 THD of the PGA output stage
-------------------------------
With a plain class-A output stage (NMOS 320/2 um, PMOS source 464/2 um) the whole chain gave
-76.45 dB THD at tt in the thd bench, over the -80 dB limit. OUTN carried HD2 at -75.7 dBc, while
the unity stage added only about -90 dBc of its own. The loop gain at 2 kHz is held by the 61 dB
to 65 dB open-loop gain of pga_ota, not by its gain-bandwidth product. The attempts below were
run on the thd bench, schematic, with the rest of the chain unchanged.

The table below lists each attempt with its result.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Change
     - THD
     - Finding
   * - Higher GBW and bias current in pga_ota
     - unchanged
     - HD2 does not depend on the output stage's bias
   * - Floating class-AB output, second gate driven from one node
     - -66 dB at tt
     - worse
   * - The same short PMOS source in out_ota
     - -82.5 dB at ss_hot
     - worse than -83.3 dB, because out_ota's own small HD2 partly cancels the PGA's residue;
       out_ota stays class A with a long source
   * - NMOS cascode on the output device
     - -73.7 dB at tt
     - the lv NMOS needs about 0.15 V to saturate, so the lower device sits in triode; a working
       cascode needs OUTN at 0.31 V or more, against 0.205 V at ss_cold
   * - PMOS source gate AC-coupled to the NMOS gate (push-pull)
     - -60 dB to -67 dB at tt
     - the gate leakage of the PMOS (about 150 pA) across a 1 GOhm bias shifts its gate; with
       ideal parts HD2 stayed at -76 dBc, so the output transconductance is not the source
   * - Ideal quadratic current sink at the output (diagnosis only)
     - -87.6 dB at tt
     - the drain-voltage curvature of the NMOS output device sets HD2: its gds falls from about
       150 uS to 118 uS between 0.3 V and 0.6 V at 290 uA
   * - NMOS 640/4 um, PMOS source 114/0.375 um (kept in the first cut)
     - -86.8 dB at tt, -82.9 dB at ff_hot
     - the short PMOS's own gds curvature, seen from the output with the opposite sign, cancels
       most of the NMOS's; the longer NMOS wins back open-loop gain, and a 5.3 kOhm nulling
       resistor (from 3.7 kOhm) recovers the phase margin lost to its 15 pF gate

That cell meets the -80 dB limit at every corner (worst -82.91 dB at ff_hot, -83.3 dB at
ss_hot) but misses the plan's -86 dB budget at the two hot corners. The cancellation tracks
only roughly across corners, because the two curvatures come from different device types, and
the best PMOS length moves from about 0.25 um at tt to about 0.4 um at ff_hot. The open-loop gain
falls to 61 dB at ss_hot and ff_hot, and the PGA step error still holds with 0.1 dB to spare.
More first-stage gain is the remaining lever, and a cascoded NMOS load does not fit under the
output device's gate voltage at ff_hot.

2.5 THD measurement
-------------------
A plain Fourier projection of a PGA transient read -90 dB of HD2 that did not scale with the
amplitude, because the start-up drift of the 10 uF coupling capacitor leaked into it. The
harmonic fit in coamic/measure.py fits an offset and a drift together with the harmonics over
whole periods.

2.6 Mismatch of the cancelling output stage
-------------------------------------------
The cell of 2.4 was run on the thd bench (schematic) with 5 mismatch samples at each hot
corner. At ss_hot four samples gave -82.92 dB to -83.53 dB, and the transient of the fifth
(sample 2) had not finished after 10 minutes. At ff_hot the five samples gave -82.40 dB to
-83.41 dB. At ss_hot HD3 (-85.3 dB) exceeded HD2 (-87.8 dB).

A block run of pga_ota alone (.op and .ac into 11.8 kOhm and 10 pF, the load at code 7) gave a
first-stage gain of only 37.5 dB at tt and 35.8 dB at ff_hot. The NMOS mirror loads had 3.2 uS
of gds against 0.5 uS for the input devices. Device sweeps of sg13_lv at 2.5 uA and 0.28 V give
the NMOS a gds/ID of 0.2/V to 0.55/V from l=16u down to l=4u, and up to 0.9/V in deep weak
inversion, while the PMOS gives 0.05/V to 0.1/V. A current error at the output node is divided
by the feedback factor times the first-stage gain times gm of XM6, up to 1/(2 pi R1 Cc) of 10 kHz
to 20 kHz, where R1 is the first-stage output resistance. The second-stage gain does not enter, so
the first-stage gain is the lever. X sits at the gate voltage of XM6 (0.22 V at ff_hot), which
leaves no room for an NMOS cascode under it.

The three attempts below keep the input pair, the output device, RZ and Cc, and return the PMOS
source to 464/2 um, so no cancellation is left. Each moves most of the input current out of
the mirror with NMOS bleed sinks at the input devices' drains (F1, F2) and passes the rest to
the mirror through PMOS cascodes, so the gds of X falls with the mirror current.

2.7 Attempt 1, bleed with 2.3 uA in the mirror
----------------------------------------------
The bleed sinks took 7.5 uA of each 10 uA input current, the cascodes were 2/1 um with their
gates at VSS, and the mirror was 4/4 um. A first try with a wide 72/2 um mirror in deep weak
inversion had gds/ID of 0.9/V and let D2 fall to 59 mV at ff_hot, so the mirror stays short
and square.

The table below holds the figures of the attempt. THD comes from the thd bench (schematic),
the first-stage gain from the block run of 2.6.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - First-stage gain
     - 48.2 dB
     - 49.6 dB
     - 47.1 dB
     - 45.7 dB
   * - THD
     - -92.73 dB
     - -91.60 dB
     - -87.78 dB
     - -95.57 dB

The stability bench gave the PGA 72.3 degrees at tt and 69.4 degrees at ff_hot (code 0). HD2
followed the first-stage gain without a cancellation, but a block .ac at tt with INN driven
put 1.35 pF on INN, over the 1 pF bound of the plan. The gain from INN to F2 is gm of XM2 over
gm of the cascode (24 uS), about 11, and it multiplies the 60 fF gate-drain overlap of XM2. This
was not seen until after attempt 2.

2.8 Attempt 2, mirror current of 0.9 uA and 1.4 uA
--------------------------------------------------
The bleed ratio was raised to leave 0.9 uA in the mirror, with 1/1 um cascodes whose larger
gate voltage gives them more drain-source voltage. The thd bench gave -97.73 dB at tt, -96.90 dB
at ss_cold, -91.00 dB at ss_hot and -90.69 dB at ff_hot, but the PGA's phase margin fell to
61.6 degrees at ss_cold (code 0, stability bench), because the cascode's gm of 10 uS against
the drain capacitance of the input devices adds a pole to the loop. A mirror current of 1.4 uA
(bleed 5/3 of 5 uA) was kept for the figures below.

The table below holds the figures at 1.4 uA, all from the schematic. THD over mismatch is the
range of 5 samples of the thd bench.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - First-stage gain
     - 50.5 dB
     - 52.2 dB
     - 48.8 dB
     - 48.3 dB
   * - THD
     - -95.97 dB
     - -94.59 dB
     - -89.16 dB
     - -92.16 dB
   * - THD, 5 samples
     - -95.28 dB to -95.90 dB
     - -93.96 dB to -94.63 dB
     - -88.56 dB to -89.15 dB
     - -91.61 dB to -92.17 dB
   * - Least phase margin, any loop
     - 65.9 deg
     - 64.0 deg
     - 70.1 deg
     - 63.7 deg

The stability, pga_gain, noise and supply rows held, but INN carried 1.78 pF at tt (block .ac,
2.01 pF at 0.9 uA). The cascode's gm of 14 uS leaves a gain of 17 from INN to F2. The 1 pF
bound holds that gain to about 4, so the INN-side cascode needs at least a quarter of gm of XM2,
which in weak inversion means about 2.5 uA.

2.9 Attempt 3, weak-inversion cascodes on a divider (kept)
----------------------------------------------------------
The cascodes are 64/1 um in weak inversion (gm/ID 27) at 2.7 uA, the bleed is 7/5 of 5 uA and
the mirror is 8/8 um. A cascode at that density has about the gate voltage of the input
devices, so a gate at VSS would leave it in triode, and the gates are held at VDD/5 by an rppd
divider. VG is then 0.19 V to 0.23 V below VCM, and each input device and cascode keeps at
least 0.17 V at every corner. A first divider of rhigh made the operating point of mismatch
sample 8 at tt hang in source stepping in the pga_gain and gains benches. The rppd divider
converges in dynamic gmin stepping, as the rest of the chain does.

The block run of 2.6 gives a first-stage gain of 49.8 dB at tt, 51.2 dB at ss_cold, 49.0 dB at
ss_hot and 46.9 dB at ff_hot, and 0.93 pF on INN at tt (0.95 pF at ss_cold). The table below
holds the sign-off figures of the kept cell, from `signoff sim signoff/coamic.toml` on the
named bench with 5 mismatch samples at each corner, all from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - THD (thd)
     - -97.42 dB
     - -94.64 dB
     - -92.70 dB
     - -91.32 dB
   * - THD, 5 samples (thd)
     - -96.90 dB to -97.46 dB
     - -94.21 dB to -94.68 dB
     - -92.25 dB to -92.54 dB
     - -90.52 dB to -92.77 dB
   * - PGA phase margin, code 0 (stability)
     - 69.6 deg
     - 68.6 deg
     - 73.5 deg
     - 65.4 deg
   * - PGA loop gain at 20 kHz, code 7 (stability)
     - 26.6 dB
     - 27.0 dB
     - 24.0 dB
     - 25.9 dB
   * - PGA step error (pga_gain)
     - 0.051 dB
     - 0.046 dB
     - 0.054 dB
     - 0.060 dB
   * - Input-referred noise (noise)
     - -118.94 dBV
     - -119.61 dBV
     - -117.56 dBV
     - -118.08 dBV
   * - pga_ota noise at the input (noise)
     - 3.75e-13 V2
     - 3.25e-13 V2
     - 4.98e-13 V2
     - 4.37e-13 V2

The plan's -86 dB budget now holds at every corner by feedback, with 5.3 dB to spare at ff_hot
and 4.5 dB at the worst mismatch sample (ff_hot, sample 1). Over 30 mismatch samples at tt the
PGA step error is at most 0.067 dB. pga_ota's share of the noise at tt rose from 3.5e-13 V2 to
3.75e-13 V2, and the chain's input-referred noise moved from -119.01 dBV to -118.94 dBV. The
supply current at tt rose from 1.040 mA to 1.046 mA, mostly for the bleed reference (5 uA) and
the divider (2 uA at tt). The worst THD sits at ff_hot, where the first-stage gain is lowest.
out_ota was left unchanged, because the whole-chain THD of every corner and sample is at least
4.5 dB under the budget.

2.10 Phase margin at the slow, cold crossing
--------------------------------------------
The crossings run (``make crossings``, extracted preamp) found the PGA at code 0 with 58.4
degrees of phase margin at ss, 1.08 V and -20 C with the passives at bcs, crossing at 3.3 MHz.
The fast MIM corner shrinks the 6.9 pF Miller capacitor. With the old cell every loop kept at
least 63.95 degrees at every crossing (crossings run on the schematic), so the bled first stage
of section 2.9 costs phase at this crossing. A longer nulling resistor
helped little (60.3 degrees at 6.9 kOhm, 58.1 degrees at 8.5 kOhm, stability bench at that
crossing, schematic), because it also raised the crossover. The Miller capacitor is now 8.4 pF,
a 75 um square and the kit's largest MIM device, which gives 67.4 degrees there and 22.5 dB of
loop gain at 20 kHz at code 7 and ss_hot. The case is kept as a row of signoff/crossings.toml.

3. References
=============

3.1 Bias mirror in triode
-------------------------
The first mirror device of the bias tree was in strong inversion and in triode, so an output
sank only 6.8 uA at 0.3 V. A wider mirror device (gm/ID 7) under a wide cascode holds
9.86 uA to 10.19 uA from 0.3 V to vdd at every corner.

3.2 vcm_buf phase margin
------------------------
The mirror and tail poles of vcm_buf were too close, and the phase margin was 57.8 degrees at
7.6 MHz. A 7.4 pF MIM capacitor on VCM brings it to 66.8 degrees at tt.

3.3 vcm_buf noise at ss_hot
---------------------------
With 1200 um2 input devices the VCM noise was 1.36e-11 V2 at ss_hot, over its 1.3e-11 V2
budget. 1800 um2 devices give at most 1.02e-11 V2.

3.4 Finger width in vcm_buf
---------------------------
The kit's PSP model gives a current density that depends on finger width (PMOS 27 % lower at
25 um fingers than at 10 um). 20 um to 25 um fingers moved the bias, and unequal finger counts
in the load mirror added 4 mV of offset. Every finger is now 10 um or less, and matched.

4. Allocation and benches
=========================

4.1 Area weight of pga_ota
--------------------------
Raising pga_ota's area weight step by step diverged, because no weight can meet the 1 pF bound
on its inverting input. The allocation now holds pga_ota's flicker at what its largest allowed
area gives and shares the rest in closed form. It then takes 42 % of the op-amp budget, and
pre_ota needs 46500 um2 per input device.

4.2 Operating point of many chains in one matrix
------------------------------------------------
The first gains and stability benches held 16 and 24 copies of the chain in one netlist. Their
common operating point needed gmin stepping and took 3.5 minutes at tt. One chain stepped
through its settings with alter gives the same figures in 17 s and 25 s.

4.3 Currents set by the loads
-----------------------------
The first allocation gave pre_ota's pair 250 uA of the stage's 400 uA and set the other pairs
from it, without the currents that the loads fix. pre_ota's follower (144 uA) and second stage
(60 uA) leave 180 uA for its tail, so the printed table gave 125 uA and 46475 um2 a device where
the cell has 90 uA and 37500 um2, and the table did not size the cell.
The allocation now gives every output stage 15 times its peak load current at full scale and
takes the bias branches and pre_ota's second stage as the cells have them. Only the remaining
298 uA is shared in closed form between the input pairs, which gives pre_ota 132 uA and
41730 um2 a device (``make allocation``). The cell still has less current than that, because
pga_ota and out_ota carry more than 15 times their loads, and its comment gives the noise
figures that hold it.

4.4 Pivot order after a failed operating point
----------------------------------------------
In the crossings run, the thd bench at ss_hot stopped at its 10 minute limit on mismatch sample 2,
where the other samples took 11 s to 13 s of analysis. The operating point of that sample met a
singular matrix at the first iteration on internal nodes of the PGA string's rppd units, so
ngspice fell back to gmin and then source stepping. The point it found was correct (every signal
node within 1 mV of VCM), but the pivot order left behind made each matrix factorisation about
100 times slower, with the same number of time points. pivrel=1e-2 in the thd deck keeps the
sparse solver off the tiny pivots. The sample then converges at once, takes 11.6 s and gives
-82.93 dB, and sample 1 gives -83.53 dB with and without the option. The row thd_mismatch at
ss_hot is kept in signoff/crossings.toml.

The pga_gain bench met the same trap in the CI run of commit af5421e. Its mismatch sample 25 at tt
found a singular matrix on a string node of pga_fb and took 527 s of analysis, where the other
samples took 25 s to 40 s, within reach of its 12 minute limit. Rerun alone from the same deck it
took 30.8 s with pivrel=1e-2 and 29.6 s with rshunt=1e12 (1 TOhm from every node to ground), and
both gave the same gains to 0.0001 dB. The gains bench met it in the crossing at ss, 85 C with the
passives at bcs, where it stopped at its 6 minute limit twice. There pivrel=1e-2 made it worse
(gmin and source stepping both failed), while rshunt=1e12 took it through all 16 settings in
47 s of analysis. The pga_gain and gains decks carry rshunt=1e12, because it removes the singular
first iteration rather than steering round it.

5. Drawn preamp core
====================

The notes below come from the layout of pre_ota and pre_fb (layout/preamp_core.py), checked by
``signoff run signoff/preamp_core.toml`` and simulated through the extracted netlist in the thd
bench at tt.

5.1 MIM device size
-------------------
The schematic's four 120 um square Miller capacitors (21.6 pF each) break the kit's largest MIM
device of 5625 um2 (MIM.g). The 86.4 pF is now sixteen 60 um squares, with their bottom plates
on one Metal5 sheet and their top plates joined on TopMetal1 across the gaps.

5.2 Finger width of the input pair
----------------------------------
The latch-up rule asks for a well tap within 20 um of every part of the pair's diffusion. With
taps above and below each row, fingers of 40 um leave their middles about 20.3 um from a tap.
Fingers of 20 um as in the first cut give 1500 transistors in the extracted pair, and a thd run
of a schematic with that many separate fingers stopped advancing at tt after 10 minutes. Fingers
of 30 um (500 a device, ten rows) meet the rule. In the schematic noise bench this moves the
chain noise from -119.01 dBV to about -118.94 dBV at tt.

5.3 Spacing rules met on the first draw
---------------------------------------
The first GDS failed DRC on pSD spacing between islands of one row (0.24 um against 0.31 um), on
SalBlock spacing between string units at a 4.8 um pitch (0.40 um against 0.42 um), and on Via1
enclosure where a Metal1 drop ended at the via's edge. Islands now sit 1 um apart, the units
4.9 um apart, and each drop covers its via. The string unit's length became 1.015 um, because
1.016 um is off the 5 nm grid.

5.4 Transient start of the extracted chain
------------------------------------------
With the extracted preamp in the chain, the thd transient at tt failed at about 20 ns with a
timestep too small on the supply branch, although its operating point was right (PREOUT within
0.2 mV of VCM). The supply current jumped by 1.9 mA within the first 40 fs while no node moved
by more than 0.3 uV. Three changes were tried on that netlist. Series resistance of 0.05 Ohm
and 1 Ohm in the board capacitors, a shunt capacitance on every node and a second-order Gear
limit all failed in the same way. The extraction had also given two dummy transistors (gate,
source and drain on the common net) the whole area of the tap strips as source area (8430 um2
with a 45 mm perimeter, and 1095 um2). The row ends now carry poly dummies beside the diffusion
instead, so no extracted transistor holds a tap's area, but the failure stayed. An absolute
current tolerance of 1 nA in place of 1 pA (abstol=1e-9, with reltol still 1e-4) lets the run
finish, with -86.32 dB of THD at tt against -86.8 dB on the schematic. The transient benches
(thd, supply and chain) carried that tolerance until the core's fingers were joined (9.6).

5.5 Metal5 slit rule at the empty MIM place
-------------------------------------------
The chopped pre_ota takes 27 MIM squares in a 4 x 7 array. The first GDS failed Slt.c.M5 at
(220.3, 1048.06), because the bottom-plate sheet still covered the empty top right place with
62 um of plain Metal5, against 30 um without slits. The sheet now leaves that place out.

5.6 Phase coupling onto one side of the choppers
------------------------------------------------
The first extractions of the chopped pre_ota coupled the phases unequally into the nets that the
choppers swap. PH2 had 5.3 fF to c1 and 0.6 fF to c2, because in the demodulator row its track
ran below the row beside c1's track, along the 140 um run to the channel. PH2 also had 44.7 fF to
INP and 2.1 fF to INN, because their channel columns were neighbours, and g1 carried 6266 fF of
wiring against 5795 fF on g2, because g1's gate track always lay next to the common source's
tracks above each pair row. The phase tracks of both switch rows now lie above the rows behind
the dummies' VSS track, the pair's gate tracks change sides from row to row, and the channel
columns are ordered so that each swapped net has the same kind of neighbours as its twin, with
the phases beyond OUT. The couplings are now 0.50 fF and 0.51 fF (PH2 to c1 and c2), 2.19 fF
and 2.12 fF (PH2 to INP and INN), and g1 and g2 carry 6005 fF and 6004 fF.

6. Gain-control logic
=====================

6.1 Reset word taken as the first request
-----------------------------------------
With request_meta, request_sync and request_last all reset to 0000, request_sync equals
request_last on the first two clocks after reset, so the reset code was taken as the first request
and set ``armed``. The pins' own first setting then waited for a crossing or the time-out, which is
the failing case the first-request rule was made for. The self-checking testbench reports 7523
failures on that RTL. request_sync now resets to 1111, so the first word taken is a sample of the
pins, and a first word equal to the reset code sets ``armed`` on the clock that takes it.

6.2 Shift register of the testbench's model
-------------------------------------------
The model's three-word shift register was first written as one assignment of an unpacked array
from a pattern of its own elements. Icarus assigned the elements one by one, so all three took the
new word, and the model took each request two clocks early. Three separate variables, shifted from
the oldest, fix it.

6.3 Time step of the routed netlist
-----------------------------------
A transient of build/flow/gain_ctl.spice at tt with a 1 MHz clock and a 10 ns step limit stopped
with a time step too small at a flip-flop's data input on a clock edge. Gear integration with
reltol=1e-4 runs it, 12 clock edges in 74 s of CPU.

7. Noise model
==============

7.1 VCM output impedance
------------------------
The first model took VCM as a stiff node. Its gains at the 10 dB settings came out 0.05 dB
above the chain's (model bench, tt, extracted preamp), and 0.006 dB above at 20 dB. vcm_buf is
a one-stage follower, so its output impedance is about 1/gm of its input device, 2.1 kOhm at tt
across the band. The current in R_BIAS therefore puts a part of the input signal on VCM, which
the PGA and the unity stage subtract. The block run now reads the output impedance with a test
current into VCM, and the model solves the loop of the source, C_IN, R_BIAS and that impedance.
The gains then agree within 0.012 dB and the noise within 0.008 dB at tt.

7.2 Singular matrix during gmin stepping
----------------------------------------
At ss_cold, ss_hot and ff_hot the string run or the chain run printed a singular-matrix warning
during dynamic gmin stepping of an operating point, which then completed. The run helper of
the sweeps takes that warning as a failure, so the model bench stopped at those corners. The
model bench accepts this one warning and still fails on a failed operating point, a transient
operating point, a missing plot and any value that is zero or not finite.

8. Chain with zc_cmp and the logic
==================================

The runs below were made while joining zc_cmp and the routed logic (build/flow/gain_ctl.spice,
kit standard cells, 1880 transistors) to the chain, at tt with the extracted preamp, from decks
that ``signoff sim`` assembled. None of them is a CI run. The three attempts at a chain
transient with the routed logic as transistors did not succeed. The logic now acts through
co-simulation (8.5).

8.1 Time step at the clock edges
--------------------------------
Attempt 1. The supply bench on the top cell (clock running, RST_N released at 25 us) with the
chain's settings (gear, reltol=1e-4, abstol=1e-9, the default sparse solver) spent 120 s of its
160 s in 1292 factorisations, 93 ms each: with the logic, the sparse solver's ordering fills in.
KLU factorises the same matrix in under 1 ms, and the matrix load, 18 ms an iteration for about
3800 PSP and r3_cmc devices, then dominates. With KLU, gear and the default reltol of 1e-3, the
run stopped on a time step too small 1.5 ns into a rising clock edge (40 us, 50 us or 60 us),
at nodes far from the logic (the source resistor's node, a node of the preamp string, the PGA's
inverting input). Trapezoidal steps, a 1 TOhm shunt on every node, gmin=1e-10, reltol=3e-4,
vntol=1e-5 and a 20 ns clock edge did not help. reltol=1e-4 ran 100 us, but at about 2 s of CPU
a microsecond of chain, 9 Newton iterations a time point: a 1.1 ms run would take about 40 min a
corner.

Attempt 2. The logic alone, without the chain, shows the same failure: every setting tried
(gear or trapezoidal, sparse or KLU, reltol 1e-3 or 1e-4, shunts of 1 TOhm and 1 fF on every
node, 1 pF on the clock pin) stopped at the same instant, 2.8 ns into the rising edge at 40 us,
or applied a code that the Icarus runs of the same routed netlist do not: with all four request
pins high, the supply run applied 10 dB + 21 dB (PRE20A low), and a trapezoidal run of the logic
alone applied nothing by 140 us.
A single kit flip-flop clocked through 1 kOhm switched at the right edge only with gear and a
1 pF pin capacitance; with trapezoidal steps it changed state at a falling edge. The cause in
the routed netlist was not found.

Attempt 3. The reset race of 8.3 was fixed in the RTL, the flow rerun, and the logic-alone run
repeated: it still stopped at 40.0028 us, and with RST_N released at 23 us it ran but applied
only GA2 (10 dB + 12 dB) where all four pins asked for 20 dB + 21 dB. With the step limited to 10 ns
(gear, KLU, shunts of 1 TOhm and 1 fF) the logic alone ran 110 us without a time-step failure, in
343 s of CPU, and applied 20 dB + 21 dB whole, but at 60 us: the Icarus runs of the same netlist
apply it at 90 us, the seventh rising edge after RST_N rises. Three clocks are lost between the
two views, so data passes more than one register on some edge of the transistor run; whether that
is a hold race of the netlist without its wire parasitics or an artefact of the run was not found.
No transistor run of the routed logic is trusted, so none gates CI.

8.2 Kit inverters in zc_cmp
---------------------------
zc_cmp's first cut gave its logic levels with two sg13g2_inv_1 cells. Its bench stopped on a time
step too small at ss_hot at the falling trip of the slow ramp (4.80 ms), at the reference node,
also with 1 pF on that node and IB_ZC's 50 fF wire load. Two inverters of the cell's own
sg13_lv devices (1 um and 0.5 um wide, minimum length) run at all four corners with the same
trip points.

8.3 Registers released on the edge that clocks them
---------------------------------------------------
In the transistor runs of 8.1, registers reset by the synchronised reset held new data right after
the rising edge at which reset_sync[1] rose (request_meta[3] and request_last[3] at 41 us), as if
their reset had ended inside their removal window. The Icarus models show no such race. gain_ctl
now releases its reset from a third stage clocked on the falling edge, half a period away from
every rising edge, and RST_N itself still asserts the reset at once. The applied codes keep their
clock counts (the logic bench's cycle model is unchanged and passes on the RTL and the routed
netlist). The later runs of 8.1 still lose clocks, so this race was not the whole cause of the
wrong codes; the change is kept because it takes the removal timing out of the reset's release.
A first form of the change, without RST_N in the reset, left the outputs unknown in the RTL until
the first falling edge, since a reset held from time zero gives no edge to the register's
asynchronous reset; the logic bench reported it as one failure at 10 us.

8.4 CPU time of the chain run with the logic
--------------------------------------------
The design of the chain testbench (doc/gain_control.rst, section 5) counted 0.4 s of CPU a clock
edge from a run of the logic alone. With the extracted preamp the runs of 8.1 spent 2 s to 3 s a
clock period at reltol=1e-3 before they stopped, and about 20 s at reltol=1e-4, against CI's
aim of 30 minutes for the whole sign-off. Three runs of 1.6 ms, 0.7 ms and 0.7 ms (300 clock
periods) are out of reach at those rates; a single run of 1.1 ms with both requests and a 3 mV
offset (about 110 periods) was the next form tried, and stopped as in 8.1.

8.5 Co-simulated logic (kept)
-----------------------------
The routed netlist now runs in Icarus inside the ngspice transient through d_cosim, behind the
routed netlist's own input and output buffers simulated as transistors, with the clock pin loaded
by its gate capacitance alone (doc/gain_control.rst, section 5). The chain bench's 2 ms at tt took
255 s of analysis in ``signoff sim`` at commit 683f75d, with 200 clock periods, and the four
corners ran 256 s to 267 s while other runs shared the machine. The first request after reset was
applied on the seventh clock after RST_N rose at every corner, the clock count of the Icarus runs.
The kit's cell models carry no delays in this view, so it cannot show a hold race. Whether the
transistor runs of 8.1 lost clocks to a hold race of the netlist without wire parasitics or to the
runs themselves was not looked into further; the flow bench, which times the routed netlist with
its parasitics, finds positive hold slack at both corners.

8.6 zc_cmp's INN on VCM
-----------------------
With zc_cmp on OUTN the THD at 0.8 Vpp and the highest gain read -91.82 dB at tt in the CI run of
4485358, against -94.11 dB in that of 5f7a661, before the comparator joined the chain. The first suspect was kickback of the
comparator's edges through IB_ZC into the shared bias tree. It was not the cause. A probe run
at tt (reltol=1e-5, 0.1 us step) saw 0.6 uV on IREF and 0.3 uV or less on IB_PRE, IB_PGA and
IB_OUT at each ZC edge. Tying the second stage's output to VSS, so that neither the second
stage nor OUT nor the hysteresis switch moves, changed the THD by 0.04 dB. Feeding INP from an
ideal copy of OUTN changed the output harmonics by 0.1 uV at most.

The cause was INN on VCM. As OUTN swings 0.2 V peak, the pair steers and its tail follows the
lower gate, so the gate charge of the INN device changes with OUTN in a half-wave shape. VCM is
the output of a one-stage follower, about 2 kOhm, and carried 0.06 uV to 0.07 uV at each of
the 2nd to 4th harmonics. VCM reaches the differential output at twice the PGA gain (22.4), so
this adds 1.3 uV, 1.7 uV, 1.5 uV and 0.8 uV at the 2nd to 5th harmonics, about -103 dB
together. The harmonic phasors of the output moved by these amounts, in magnitude and phase,
when INN was fed from an ideal copy of VCM, at every tolerance tried.

The size of the rise was mostly the solver's. At reltol=1e-4 and a 1 us step the bench resolves
a THD near -92 dB only to a few dB. The chain without zc_cmp read -94.16 dB, -95.51 dB and
-97.92 dB at reltol 1e-4, 1e-5 and 1e-6 (steps 1 us, 0.5 us, 0.25 us), and the chain as built
-91.82 dB, -95.80 dB and -94.30 dB. Runs that differ by one cell's connection can only be
compared by their harmonic phasors, because each change of the netlist moves the solver's error.

INN is now on VCMF, which C_VCM holds at 53 Ohm at 3 kHz, and zc_cmp itself is unchanged. The
harmonics on VCM fell to 0.002 uV. The table below gives the thd bench (reltol=1e-4, 1 us step), with the extracted preamp, from
``signoff sim`` at commits ad3ff1f (INN on VCM, without zc_cmp) and 606d33a (INN on VCMF).

=========================  =========  =========  =========  =========
THD (dB)                   tt         ss_cold    ss_hot     ff_hot
=========================  =========  =========  =========  =========
INN on VCM                 -91.82     -91.27     -91.41     -89.33
INN on VCMF                -92.22     -91.62     -91.71     -89.67
without zc_cmp             -94.16     -92.36     -91.33     -89.67
=========================  =========  =========  =========  =========

The follower's offset now adds to the trip points of zc_cmp. VCMF less VCM is 0.32 mV at tt,
-0.28 mV at ss_cold, -0.37 mV at ss_hot and 0.97 mV at ff_hot.

8.7 Time step at zc_cmp's trip point
------------------------------------
With zc_cmp's INN on VCMF (8.6), the chain bench at ss_cold stopped on a time step too small at
1.5654 ms, 0.4 us after a falling clock edge, while OUTN was 0.3 mV short of the comparator's
rising trip point in the small tone (``signoff sim`` at commit 59a6eb2). The same run with
trtol=1 stopped at the same instant. With pivrel=1e-2, the setting that the thd bench already
carries against tiny pivots (4.4), it ran through in 292 s of analysis against 256 s before, and
so did a run with 10 ns of adc_bridge delay instead of 1 ns and one with a 0.5 us step limit
(327 s). The chain deck takes pivrel=1e-2, which changes only the solver, and the bridges keep
1 ns.

8.8 Time steps of the chopper driver
------------------------------------
The chop_drv bench, and a longer deck that drops CHOP at every 0.5 ns from 0 ns to 40 ns after
a rising edge of CHOPCLK (81 reversals), stopped on a time step too small at tt, ss_cold and
ff_hot, each at one edge in several tens. The stops came a few nanoseconds into an edge of CHOP or
CHOPCLK, or as a Schmitt trigger snapped, and always named one of the first nodes of the netlist
(chop, chopclk, clkb), also with the pins driven through 1 Ohm, so the node names say little. The
decks were those of ``signoff sim`` (gear, reltol=1e-4, steps of at most 1 ns).

None of the following ran every corner through: abstol=1e-9, pivrel=1e-2 with abstol=1e-9 (the
chain's options), rshunt=1e12, gmin=1e-10, trapezoidal steps, KLU, itl4=100, a 0.5 ns step
limit, 0.5 pF on each pin, the pin inverters as kit cells, explicit junction areas, and the
switch loads, the two rppd and MIM parts or the Schmitt triggers' feedback devices taken out.
The pins, inverters and request gate alone ran every corner through. A first cut held each
command node with a ratioed keeper. Taking the keepers out let two failing decks run through,
and the command gates now hold their state through paths that the opposite condition cuts, so
no device fights another; the stops remained, so the keepers were not their cause. The cause in
the simulator was not found.

Gear steps of first order (maxord=1) with abstol=1e-9 ran the 81 reversals through at tt,
ss_cold and ff_hot, with no overlap at any of them, and the bench at all four corners, at about
three times the analysis time (75 s to 108 s for the bench). The bench takes those options.

9. Records
==========

9.1 Residual of the extracted input pair
----------------------------------------
The THD against level at tt read -94.0 dB at 0.8 Vpp but -71.2 dB at 0.1 Vpp, as if 6 uV to 14 uV
of harmonics sat on the output at every level. The runs below were made at tt and 0.1 Vpp on the
thd_level deck without zc_cmp (the chain of that record) from ``signoff sim`` at commit ad3ff1f.
The residual, the rms sum of harmonics 2 to 9 on OUTN, was 6.87 uV. It is already at PREOUT
(0.61 uV) and not at IN, and after the fundamental is removed PREOUT shows a staircase of 1 uV to
1.5 uV steps, about ten a period, the same in every period.

The table below gives the residual on OUTN for each change from that run.

=======================================================  ==============
Change                                                   OUTN residual
=======================================================  ==============
none                                                     6.87 uV
source at zero                                           0.01 uV
fit over two periods in place of four                    6.66 uV
abstol=1e-11, pivrel=1e-3 or bypass=0                    6.84 uV to 6.87 uV
0.25 us step, or trapezoidal integration                 6.38 uV, 6.20 uV
pre_ota and pre_fb from their schematics                 0.08 uV
extracted pre_fb, schematic pre_ota                      0.08 uV
extracted pre_ota without its wire capacitors            6.89 uV
extracted pre_ota without junction areas                 6.88 uV
extracted pre_ota, its input pair as 2 devices of 500    0.08 uV
extracted pre_ota, its input pair as 20 devices of 50    0.09 uV
=======================================================  ==============

The residual therefore comes from the simulation of the extracted pre_ota, whose input pair the
extraction writes as 1000 one-finger devices, and not from the circuit or the measurement. How the
1000 instances make the steps inside ngspice and the transistor model was not found. At 0.8 Vpp,
20 dB + 21 dB and tt, with the pair merged into two devices, the THD read -95.23 dB with zc_cmp
and -97.21 dB without it, against -91.81 dB and -94.11 dB as extracted, so the THD row on the
extracted netlist is a few dB pessimistic. The sign-off still simulates Magic's extraction as it
is. The datasheet quotes no THD below 0.8 Vpp on its strength.

9.2 THD against level at 1.2 Vpp
--------------------------------
With zc_cmp in the chain, the thd_level deck (then gear, reltol=1e-6, vntol=1e-8) stopped at
1.2 Vpp and tt on a time step too small at the reference node, 0.5 us before a falling crossing,
with gear or trapezoidal integration and at reltol 1e-4 or 1e-6. A copy that saved four more nodes
stopped the same way at 0.1 Vpp, so the stop moves with small changes. It ran through with a 1 TOhm
shunt on every node (rshunt=1e12) and with a 0.5 us step. The deck now takes the thd bench's
options with rshunt=1e12 (commit 7ee10a2), and its post fails on a level that stops early. The
tight tolerances had given the same figure at 0.1 Vpp (-75.31 dB against -75.35 dB). The cause of
the stop was not found.

9.3 Time steps of the records on the chain as built
---------------------------------------------------
``make records`` at commit 9bfe4b4, with zc_cmp's INN on VCMF, stopped twice on a time step too
small at the reference node: thd_level at 0.1 Vpp and tt at 1.9995 ms, 0.5 us before a crossing,
with the 1 TOhm shunt of 9.2, and the start-up bench at ff_hot at 0.518 s (trapezoidal steps of up
to 5 ms). Every other run of that records run went through. An RC filter between zc_cmp's diode and
the gates of its current sources (55 kOhm of rppd and 0.6 pF of MIM to VDD), which slows the
edges that reach IB_ZC, did not move the start-up stop and made the zc_cmp bench stop at ss_cold on
its reference node, so it was not kept. Steps of at most 1 ms let the start-up run through at
ff_hot (2.357 s, against 2.36 s before zc_cmp joined), and steps of 0.5 us let thd_level run
through every level at tt. Both decks keep those step limits.

9.4 Hysteresis source of zc_cmp left open
----------------------------------------
The first runs of the overload record (the board with the code held at 20 dB + 21 dB, a 1 kHz tone
20 dB above full scale, tt) stopped on a time step too small, reported at the reference node,
whenever the step limit was above 1 us: at 0.699 ms with 2 us steps and at 1.696 ms with 5 us.
At both instants OUTN was crossing VCMF at 12.5 mV/us as the PGA came out of clipping, and
zc_cmp was switching. With zc_cmp taken out of the chain, or with its hysteresis switch held
off, the 2 us run went through. With IB_ZC replaced by an ideal 10 uA sink it stopped at the same
instant, so the bias tree was not the path.

The hysteresis source (30 nA) fed node a through a single switch and was left open while OUT was
high. Its drain then floated, and the rising edge of OUT lifted it through the switch's gate
capacitance from 0.46 V to 1.203 V, above VDD, in about 10 ns. The source is now 15 nA and is
steered by a second switch into the mirror's diode while OUT is high, so its drain never floats
and the hysteresis lies on both sides of the trip point. The zc_cmp bench reads 0.895 mV of
hysteresis at tt (0.901 mV before), with trips at +0.475 mV and -0.420 mV (+0.915 mV and
+0.015 mV before), and the other corners follow (doc/gain_control.rst, section 3.1). The 2 us and
5 us runs of the three overload periods then went through. The chain bench gave the same figures
as before at the four corners (gain error 0.0943 dB, 0.0795 dB, 0.1023 dB and 0.1199 dB at tt,
ss_cold, ss_hot and ff_hot, and the same change times), and the thd and supply benches at tt read
-92.27 dB and 1.0656 mA against -92.24 dB and 1.066 mA.

9.5 zc_cmp's own bench at ss_cold with the input low-pass
---------------------------------------------------------
With the input low-pass and the steered hysteresis source together in the cell, the slow ramp of
the zc_cmp bench stopped at ss_cold (schematic) at 1.6761 ms, at the rising trip, on a time step
too small reported at the reference node. The other three corners ran through, and so did each of
the two changes alone. At the stop, c was at 0.61 V and falling and OUT at 12 mV and rising, with
every node of the comparator in range. A copy of the deck ran through with any one of: 2 fF on
node h, 10 pF in place of the bench's 1 pF on the reference node, or an ideal 10 uA sink in place
of the bias tree. Node h held only the junctions and overlaps of three devices of 0.5 um width,
well under 1 fF, as the cell left its internal wiring out of the estimated loads.

The cause was not found beyond this. The cell now carries 2 fF of estimated wire on each of b, c
and h, as a drawn cell would have, and the zc_cmp bench runs through at the four corners. At tt and
ss_hot, the corners that ran both ways, its figures moved by at most 0.006 mV and 0.03 us
(doc/gain_control.rst, section 3.1).

9.6 Operating point and zc_cmp's edges in the chain with the driver
------------------------------------------------------------------
With the chopped pre_ota, chop_drv and zc_cmp's low-pass in the chain, the chain transients failed
in two ways, each reported at the reference node IREF.

The first was the operating point. The chain bench at ss_cold found no operating point: direct
Newton failed, and gmin stepping, source stepping and the pseudo-transient after them failed too
(in other runs the pseudo-transient found it, once in a thd run at ss_cold with VCM at 73 mV).
Mismatch sample 4 of the thd bench at tt failed the same way. From ngspice's start at 0 V both
PH1 and PH2 are low, so all four input switches are off and pre_ota's pair gates hang on off
switches. With PH1 and PH2 from ideal sources in place of chop_drv, direct Newton found the point
at once. coamic_analog now holds a nodeset of PH1 high and PH2 low, the resting phase, as a first
guess. The Schmitt triggers with which chop_drv first sensed its phases, whose inner nodes float at
rest, became plain inverters; one operating point of the chain bench at ss_cold (1 nA) then
converged, but those of the thd and noise decks still failed, which the CI run below showed in
full, until the sense moved to the output buffers' inputs.

The second was zc_cmp's switching. The thd bench at tt stopped on a time step too small at 4.004 ms
and its mismatch sample 2 at 1.006 ms; the thd_1khz record at tt stopped at the same instant, and
the start-up record at ss_cold at 3.97 us. The thd stops came 4 us to 6 us after a crossing of
OUTN, as zc_cmp switched. In the stored points of a run that reached the stop, every edge of
zc_cmp (b from 0.19 V to 1.19 V, c from 1.2 V to 0 V) lay between two points 1 us apart, the
deck's step limit: Newton crossed the comparator's regenerative switching in one solve, and at some
edges found no state beyond it at any step. The decks carried a current tolerance of 1 nA
(abstol=1e-9) from the extracted preamp's start (5.4). It also floors the error test of each
step on a capacitor's current, and zc_cmp's nodes of a few fF carry a few nA while they switch, so
no step was ever cut at an edge. With the default 1 pA each edge took about 65 more points, the
least step 0.12 ns, and the failing nominal run and sample 2 ran through (155 s of analysis against
140 s to the stop). At 0.1 nA an edge took only three more points. Copies of the failing deck with
chgtol 100 times tighter or with 50 Newton iterations a step stopped at the same instant. Copies
with 10 fF on b, c and h, with the hysteresis source off, with 0.2 pF on zc_cmp's bias line, with
8.3 pF on IREF or with chop_drv's plain inverters each ran through a failing case, but still
crossed every edge in one step, and the last two, tried on more cases, failed on others (the
nominal thd run at tt stopped at the same 4.004 ms, and with 8.3 pF a thd run at ss_cold found a
wrong operating point), so none of them was taken as the fix. The joined fingers of the extracted
core (10.2) no longer need the looser tolerance at the start, so the thd, thd_1khz, thd_10khz,
thd_level, startup and overload_held decks take the default tolerance again; the thd bench at the
four corners and its five samples at tt then ran through, at 102 s to 353 s of analysis against
88 s to 133 s, run eight at a time.

The chain, overload and supply decks keep 1 nA. At 1 pA the chain's operating point at ss_cold was
not found even with the nodeset and the plain inverters (only with ideal sources for the phases),
and the supply bench's run with CHOPCLK running outlasted its time-out at tt. In these decks each of
zc_cmp's edges is still crossed in one step; the chain bench ran at the four corners at 1 nA.

The CI run of commit 62756a9, which holds all of the above, did not pass. At tt, ss_hot and ff_hot
every row was met. At ss_cold the noise, thd, pga_gain, model and chop_preamp benches found no
operating point by Newton, gmin stepping or source stepping, and ngspice's pseudo-transient
fallback settled in wrong states, with VCM near 73 mV because C_VCM had not charged (the noise
bench read -93.28 dBV, pga_gain a step error of 0.69 dB, chop_preamp a resting gain of -2.6 dB);
one pga_gain sample at tt found none at all. Operating points alone at ss_cold, at the default
tolerance, first of the chain and then of the smaller chop_preamp deck, showed where it went wrong:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Operating point alone at ss_cold
     - Result
   * - PH1 and PH2 from ideal sources, or from inverters with fixed inputs, in place of chop_drv
     - direct Newton converges
   * - chop_drv present, the preamp's switches on ideal levels
     - dynamic gmin stepping converges
   * - chop_drv driving the input switches, the demodulator on ideal levels
     - dynamic gmin stepping converges
   * - chop_drv driving the demodulator, the input switches on ideal levels
     - fails
   * - chop_drv driving every switch, with a nodeset of PH1 and PH2, of every node of chop_drv, or
       of g1, g2, c1, c2, mirror and stage1; with 1 GOhm or a long-channel MOS bleeder on each
       inner stack node of chop_drv; with 100 gmin and source steps or 500 Newton iterations; at
       1 pA, 0.1 nA or 1 nA
     - fails
   * - chop_drv's command logic taken out, on1 and on2 on fixed levels
     - direct Newton converges
   * - chop_drv's sense inputs on fixed levels (both, or PH2's alone)
     - direct Newton converges
   * - chop_drv sensing each phase at the input of its output buffer
     - direct Newton converges

The loop from each phase's output back to the command gates ran through PH1 and PH2 themselves,
which also drive the gates of pre_ota's switches. With that loop closed at the outputs, Newton
and the stepping after it did not converge, and the demodulator's switches, which alone hold the
mirror's gate line and stage1, passed the driver's stray states on to the preamp. chop_drv now reads
each phase at the input of its output buffer (on1d2, on2d2) through one inverter. The buffer turns
within about 1 ns of its input, inside the RC gap, and the chop_drv bench still runs its 81
reversals at the four corners with no overlap: 5.54 ns to 14.31 ns of gap at 10 % of the supply,
against 6.30 ns to 15.08 ns before. At ss_cold the noise, thd, pga_gain and model benches then found
their operating points with no stepping and met their rows (-119.95 dBV, -89.78 dB, 0.046 dB and
0.044 dB). The chop_preamp bench at ss_cold, which also holds the driver in phase 2 (CHOP and CHOPCLK high) for
one operating point, still needed the stepping there, and its transient stopped at 18.5 us on a
time step too small at the reference node. A copy at 0.1 nA ran its transient through (gain error
0.013 dB, residual offset -6.4 uV) and one at 1 pA stopped at 9.5 us; in the copy that ran, the
resting gain in phase 2 read 5.97 dB against 19.96 dB in phase 1, so its phase-2 operating point,
from the pseudo-transient fallback, was wrong. Both are open. The CI run of commit 2d90d7e, with the
sense at the buffers' inputs, met every binding row at every corner and ended in SIGNOFF OPEN, with
chop_gain at ss_cold and the demodulator fault that needs it on the pending list.

10. Sign-off run
================

10.1 CI time and the model's time-out
-------------------------------------
With the logic co-simulated, the CI run of commit 84da6f0 passed but took 33.6 minutes, against an
aim of 30. Its coamic spec took 1158 s, CPU-bound, and its faults 483 s, because signoff gives each
planted fault an equal share of the cores and each circuit fault then ran two corners at a time. The
Makefile now runs the three configurations side by side with half again the machine's cores, so
each circuit fault runs its four corners at once. The CI run of 5586bf4 with that change took
28.6 minutes, faults 358 s, but failed: the model bench at ss_cold did not finish within its
6 minutes, which had been set from runs alone on a core (65 s to 110 s) and which its 318 s in the
run of 84da6f0 already came close to. Its time-out is now 16 minutes, three times that figure, as
for the other benches. The stability sweep starts at 100 Hz instead of 10 Hz, on the same grid of
points, since its post reads nothing below 1 kHz. The CI run of ee74e8b passed in 27.9 minutes,
its coamic spec in 1234 s and its faults in 317 s, with every figure equal to that of 84da6f0.
The CI run of cdd7cfb, whose only change of code moves two posts onto shared helpers, passed in
27.9 minutes with the same figures.

10.2 Stability time-out on another machine
------------------------------------------
A CI run of f3f90eb on another 8-core machine failed. The stability bench at ss_cold (and at
ss_cold_bcs in the crossings) did not finish within its 10 minutes, so loop_gain, phase_margin
and the nulling-resistor fault gave no value. Twelve signoff jobs of each of three configurations
shared 8 cores, so each run got well under a core, and the same run took 200 s alone. A run of the
bench alone at tt took 167 s of analysis, and almost all of it went into its 24 operating points.
Each took about 4 s with gmin stepping, against 0.7 s with the schematic, because Magic writes
every finger of the drawn core as a device of its own (1139 in pre_ota). ``make extraction`` now
joins the parallel fingers of each device into one multi-finger device (coamic/fingers.py), and
the configurations simulate that netlist (their ``extracted`` key). The kit's device subcircuit
passes the finger count to the model only when it computes the junctions itself, so a joined
device leaves them to the kit's formula, which is within 0.6 % of Magic's figures on every device
of the core. The stability bench at tt then took 60 s, and the chain bench at tt 89 s against
about 255 s. The three configurations now share the cores, coamic.toml on all but two and the
other two one after the other on those two, so no more signoff jobs run than there are cores.

The joined netlist agrees with the schematic where the finger-by-finger one did not. The preamp
loop at 10 dB and tt had 74.2 degrees of phase margin with the fingers apart, 76.5 degrees joined
and 76.5 degrees from the schematic, with the same loop gain at 20 kHz. A probe at the operating
point found the same current, gm and every capacitance of the pair in both forms (500 times one
finger's). The extra phase with the fingers apart grows with frequency, and its cause in ngspice
was not found, as for the residual of 9.1.
