=========================
coamic gain control
=========================

1. Function
===========

The host sets the chain's gain with four static pins, PRE20 and G[2:0]. A change of these pins is a
request. The gain-control logic, gain_ctl, holds the request and applies it to the preamp's PRE20
input and to the PGA decoder at the next zero crossing of the output, so the gain step lands where
the signal is near zero and makes no audible click (zipper noise). If no crossing comes, because
the input is silent or below the comparator's offset, the request is applied after a time-out of
20 ms. PRE20 and G always change together, on one clock edge. The first request after a reset is
applied at once, because the chain is still starting then and a crossing may never come at the
lowest gain (a small tone at 10 dB + 0 dB can stay below the comparator's offset).

The zero-crossing comparator, zc_cmp, is a transistor leaf cell. It compares OUTN with VCMF, the
filtered divider that VCM follows. OUTN
crosses VCM at the same instant as PGAIN, the PGA's input, but with up to 11 times the signal
(the PGA's 21 dB), so the comparator's offset costs less there.

The block diagram below shows the signals between the cells.

.. code-block:: text

      PRE20 G[2:0] ---> gain_ctl ---> PRE20A ----------------> preamp
      CLK RST_N ------>          ---> GA[2:0] ---> pga_dec --> pga (tap switches)
                         ^
                         ZC
                         |
               OUTN --> zc_cmp <-- VCMF
                         ^
                         IB_ZC (bias)

2. Pins
=======

The table below lists the pins that the gain control adds to the top cell, coamic.

============  =========  ==================================================================
Pin           Direction  Function
============  =========  ==================================================================
PRE20         input      requested preamp gain, 0 for 10 dB, 1 for 20 dB
G[2:0]        input      requested PGA code, 0 dB to 21 dB in 3 dB steps
CLK           input      100 kHz logic clock, CMOS levels at the supply
RST_N         input      asynchronous reset, active low, to the lowest gain
============  =========  ==================================================================

The request pins are asynchronous to CLK. They may change in any order within 1 us of each other.

3. Zero-crossing comparator
===========================

zc_cmp runs from IB_ZC, a 10 uA sink output of the bias tree.
A PMOS diode in zc_cmp takes the 10 uA and mirrors 5 uA to the tail of a PMOS input pair, because
OUTN and VCM sit at 3/8 of the supply (0.405 V at 1.08 V), too low for an NMOS pair. The pair's NMOS
mirror load drives a common-source NMOS stage with a 5 uA PMOS load, and two inverters give full
logic levels to gain_ctl's ZC input. The cell takes 20 uA in all, which the supply current row
counts.

The design values are the following.

* Input pair weak inversion at 2.5 uA each. At ss, -20 C and 1.08 V its source-gate voltage is
  about 0.52 V, so the tail node sits near 0.92 V and the tail device needs a saturation voltage
  below 0.1 V (W/L of 20 or more).
* The offset of the pair and of the NMOS mirror load together is at most 0.6 mV at one sigma, so
  3 mV is five sigma. The load is sized for it, because the kit's NMOS mismatch is nearly twice the
  PMOS's.
* Open-loop gain about 60 dB before the inverters, so 1 mV of overdrive gives a full swing.
* Delay below 10 us at 0.09 mV/us of input slope (a 14 mV peak at 1 kHz).
* About 1 mV of hysteresis, so that with no signal ZC rests at a rail and the first inverter
  draws no crossover current.

At the highest gain a tone 20 dB below full scale (80 mVpp at the differential output) swings OUTN
20 mV peak about VCM, and 14.2 mV peak at 3 dB less. A 3 mV offset moves the detected crossing by
asin(3/14.2) of a period, 34 us at 1 kHz, early on one slope and late on the other.

3.1 As built
------------

cells/zc_cmp.spice follows the design above with a 32 um by 2 um PMOS pair, 4 um by 12 um NMOS
mirror loads and an 8 um by 12 um second stage. The hysteresis is a 15 nA PMOS source, steered into
the first stage's output while OUT is low and into the mirror's diode while OUT is high, so OUT
rises about 0.45 mV above the input at which it would switch without hysteresis and falls about
0.45 mV below it. An earlier form switched 30 nA into the first stage's output alone, and left the
source open while OUT was high (doc/design_failures.rst, 9.4). Two inverters of the cell's own
devices give the logic levels (doc/design_failures.rst, 8.2). In the chain, the analog level
coamic_analog puts INP on OUTN and INN on VCMF, the filtered divider that vcm_buf follows. On VCM,
the gate charge of the INN device, which changes as the pair steers, put harmonics on the output
(doc/design_failures.rst, 8.6). The follower's offset, VCMF less VCM, then adds to the trip points:
0.32 mV at tt, -0.28 mV at ss_cold, -0.37 mV at ss_hot and 0.97 mV at ff_hot.

INP reaches the pair's gate through a second-order low-pass, two sections of 200 kOhm of rppd and
5 pF of MIM, the second also loaded by the gate. In the low-noise mode a chopper ripple of a few
millivolts near 1 MHz rides on OUTN, and the filter keeps it well below the hysteresis at the gate.
A single section at 100 kHz would leave about 0.3 mV of a 4 mV peak-to-peak triangle. The filter
delays the crossing seen by the pair by 2.8 us to 4 us, and OUTN sees 10 pF behind 200 kOhm, which
is negligible beside its 10 pF of ADC load and the 40 kOhm between the outputs.

The zc_cmp bench (benches/zc_cmp.sp) runs the cell alone on the bias tree, with INN at VCM and INP
ramped 8 mV either side of it, at 0.005 mV/us for the trip points and at 0.09 mV/us for the delay.
A third run puts a 1 kHz tone of 14.2 mV peak on INP with a 1 MHz triangle of 4 mV peak-to-peak on
it, and the post fails unless OUT switches exactly once at each crossing of the tone. The table
below gives its results from ``signoff sim signoff/coamic.toml zc_cmp`` at the four corners, on
the schematic, with the filter and the steered hysteresis source, at commit cef50d1. The trip
points and delays include the filter's lag. No row of the specification uses these figures, so
``signoff run`` leaves the bench out, and CI does not run it.

======================================  =========  =========  =========  =========
Figure                                  tt         ss_cold    ss_hot     ff_hot
======================================  =========  =========  =========  =========
trip, OUT rising (INP - INN)            0.490 mV   0.381 mV   0.486 mV   0.627 mV
trip, OUT falling                       -0.445 mV  -0.419 mV  -0.482 mV  -0.511 mV
hysteresis                              0.936 mV   0.800 mV   0.968 mV   1.138 mV
delay at 0.09 mV/us, OUT rising         5.42 us    5.90 us    6.30 us    5.00 us
delay at 0.09 mV/us, OUT falling        4.72 us    5.25 us    5.50 us    4.22 us
current, the 10 uA of IB_ZC included    18.15 uA   17.73 uA   18.14 uA   18.83 uA
ripple at INP, peak-to-peak             4.002 mV   4.002 mV   4.002 mV   4.002 mV
ripple at the pair's gate               0.076 mV   0.058 mV   0.057 mV   0.104 mV
======================================  =========  =========  =========  =========

The offset over mismatch was not run; the 0.46 mV at one sigma in the cell's comments comes from
the kit's mismatch coefficients and the device areas.

4. Gain-control logic
=====================

gain_ctl is synthesisable SystemVerilog. It runs from CLK and has the registers below. Every
register is reset asynchronously by RST_N or the synchronised reset, so no output is unknown after
reset.

=================  =====  ===================================================================
Register           Bits   Function
=================  =====  ===================================================================
reset_sync         2      RST_N synchroniser on rising edges, asynchronous assertion
reset_release      1      third stage, on falling edges: the reset of the other registers ends
                          half a period away from the rising edges that clock them
request_meta       4      first stage of the request pins' synchroniser
request_sync       4      second stage, reset to 1111
request_last       4      request_sync one clock earlier
request            4      request, taken when request_sync equals request_last
zc_meta, zc_sync   2      ZC synchroniser
zc_last            1      ZC one clock earlier, for edge detection
armed              1      set once reset has ended and the first request is applied
timer              11     clocks since the request became pending, counts to 1999
applied            4      PRE20A and GA[2:0], the outputs
=================  =====  ===================================================================

The sequence is the following.

1. The request pins pass through a two-stage synchroniser. A new word is taken into ``request``
   only when ``request_sync`` equals ``request_last``, so it has held on two successive clocks. A
   write that changes PRE20 and G within 1 us of each other (a tenth of a clock period) can be seen
   half-changed for one clock, but never for two, so a mixed code is never applied. A request is
   taken four clocks after the pins change, at most.
2. The update is pending while ``request`` differs from ``applied``. The timer counts only
   while an update is pending and clears when nothing is pending.
3. A zero crossing is either edge of the synchronised ZC (``zc_sync`` differs from ``zc_last``).
   ``zc_last`` follows ``zc_sync`` on every clock, also while ``armed`` is low. A ZC that is high at
   reset release shows as an edge on the third clock after release only, before any request can be
   pending, so it is never taken for a crossing.
4. On the first clock where an update is pending and a crossing is seen, or the timer has reached
   1999 (20.0 ms at 100 kHz), ``applied`` takes ``request`` whole, and the timer clears.
5. A request that changes while an update is pending replaces the pending one, and the timer goes
   on counting, so no request waits more than 20 ms from the first change.

While RST_N is low, ``applied`` and ``request`` are 0 (10 dB + 0 dB) and ``armed`` is low. The
synchroniser's three stages hold 0000, 1111 and 0000, so no comparison of two reset values is
taken for a request, and the first word taken is a sample of the pins. A single sample can be taken
only on the third clock after release, when it equals the reset code, and it then applies nothing.
The reset of the other registers, the AND of RST_N and ``reset_release``, ends at the falling edge
after the second rising edge after RST_N rises, so the third rising edge is the first that clocks
them (doc/design_failures.rst, 8.3). The first request that is taken after
that is applied on the next clock without a crossing, and ``armed`` is set. A first word equal to
the reset code makes nothing pending, so it sets ``armed`` on the clock that takes it. Every later
request waits for a crossing or the time-out. With pins held through reset, the first setting is
applied on the seventh clock after RST_N rises.

The latency from a crossing of OUTN to the gain step is the comparator's delay, then two to three
clocks (20 us to 30 us at 100 kHz). The comparator's input low-pass adds 2.8 us to 4 us to that
delay. In the chain bench at commit e66fb89 it moved three of the four changes at tt and ss_cold
one clock later: at tt from 21.4 us to 31.4 us after the crossing at full scale and from 4.8 us to
14.9 us at -20 dBFS, and at ss_cold from 31.3 us to 41.3 us at full scale. At 1 kHz and full scale (0.2 V peak at OUTN) the output has
moved up to 44 mV from VCM 35 us after the crossing, so a 3 dB step leaves a residue of 18 mV at
OUTN. A request waits at most one half period of the tone, plus twice the offset's shift and four
clocks, for its crossing (608 us at 1 kHz, 14.2 mV peak and 3 mV offset).

A small tone at a low gain can stay below the comparator's offset. Its gain change is then applied
at the time-out, at any phase, with a step of up to the offset times the gain ratio less one. The
specification asks for the whole change on one edge, so the change is not broken into 3 dB steps.

The logic's outputs drive the existing decoder, pga_dec, and the preamp's PRE20 input. The logic is
taken through the PDK's OpenROAD flow (slow and fast corners, 5 % derate), and its routed netlist
acts in the chain testbench through co-simulation (section 5).

4.1 Logic testbenches
---------------------

Two Icarus testbenches (``make logic``, and the ``logic`` bench of signoff/coamic.toml) run on the
RTL and on the routed netlist of kit cells, which is simulated with the kit's Verilog models and no
delays. The self-checking testbench compares the outputs at every falling clock edge with a
cycle-level model of the sequence above, and checks the latencies of its directed cases against
the clock counts below. The model and the clock counts are written in the testbench, apart from
the RTL.

==========================================  ============================================
Directed case                               Expected update
==========================================  ============================================
first request, pins held through reset      7 clocks after RST_N rises, ZC low or high
request after a ZC high at reset release    time-out, 2004 clocks after the write
falling and rising crossing                 3 clocks after the ZC edge
crossing with nothing pending               not kept, the next request times out
time-out                                    2004 clocks after the write, not 2003
request taken on a time-out's own clock     a whole time-out later
request replaced while pending              the new word, 2004 clocks after the first write
request withdrawn, then written again       2004 clocks after the second write
skewed write across a clock edge            old or new word only, never a mixed code
==========================================  ============================================

The skewed write changes PRE20 and G 1 us apart, in both orders, with the first change swept from
1.45 us before a clock edge to 1.45 us after it in 100 ns steps. Every bit changes, so a mixed code
differs from both words. After the directed cases, 150000 clocks of stimulus from a fixed seed
change each pin at its own time within 1 us, at least two clocks apart, toggle ZC with quiet
stretches long enough for time-outs, and pulse RST_N now and then. Every applied code must then
also be a word that a write completed.

The reset testbench holds RST_N low while ZC, PRE20, G and CLK take mixtures of 0, 1 and X that
change every 1.3 us, with the clock running, stopped or unknown. The inputs settle a few clocks
before RST_N rises. The outputs are counted as unknown (X or Z) at 12 points in each of 12 trials,
from the fall of RST_N to 20 clocks after release, and after a time-out in three of the trials.

The table below gives the results of ``signoff sim signoff/coamic.toml logic``.

==========================  ===============  ====================  ============================
View                        Checks           failures              unknown_outputs
==========================  ===============  ====================  ============================
RTL                         336585           0                     0
routed netlist (6_final.v)  336585           0                     0
==========================  ===============  ====================  ============================

4.2 Flow
--------

``make flow`` takes gain_ctl through the PDK's stock OpenROAD flow into build/flow, with the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell corners, a 10 us clock, a 5 % derate, and
the flow settings of flow/config.mk. It then compiles the routed netlist (6_final.v) with the
PDK's cell models and the wrapper rtl/gain_ctl_cosim.sv into an Icarus image,
build/flow/gain_ctl_cosim.vvp, which the chain and supply testbenches load through d_cosim
(section 5). The asynchronous inputs carry a 10 ns bound into
their synchronisers and no hold check. The outputs have 1 us of the period, since the decoder and
the preamp are not clocked.

The ``flow`` bench times the final database with its SPEF in one OpenSTA session a corner. The
table below gives its results for the routed layout, from the CI run of commit cdd7cfb (the
slacks) and ``make flow`` in the same run (cells and area).

=================================  ====================  ============
Figure                             slow                  fast
=================================  ====================  ============
worst setup slack                  8.426 ns              9.335 ns
worst hold slack                   0.377 ns              0.127 ns
detailed-route DRC violations      0
antenna violations                 0
standard cells                     152, 3108 um2
die                                130.9 um by 130.9 um
=================================  ====================  ============

The flow took 64 s on two cores in that run, and the two benches take about 6 s together.

5. Chain testbench
==================

5.1 Co-simulated logic
----------------------

In the chain and supply testbenches the routed netlist acts as logic. The cell gain_ctl
(cells/gain_ctl.spice) runs the Icarus image of section 4.2 in ngspice's d_cosim, and every analog
block stays transistors. The wrapper packs the pins into one input and one output vector, because
d_cosim maps its lists onto the top module's vectors, most significant bit first. The model line
that names the image, ``gain_ctl_logic``, is in each testbench deck, since only a deck can name a
file under the project's root. A transistor run of the routed netlist as 1938 transistors did not
succeed (doc/design_failures.rst, section 8).

The boundary between the analog and the logic views is drawn as the table below shows. The kit
cells are the routed netlist's own input and output buffers, repeated as transistors, so every
analog node sees a real gate and a real driver.

==================  ====================================================  ==============================
Signal              Analog side                                           Bridge
==================  ====================================================  ==============================
CLK                 testbench source through 1 kOhm, 5 ns edges, loaded   adc_bridge, both thresholds
                    by 3.7 fF, the A pin of the clock tree's root buffer  at vdd/2
                    sg13g2_buf_4 in the typical Liberty
RST_N, PRE20, G     testbench sources through 1 kOhm, each into an        adc_bridge, both thresholds
                    sg13g2_buf_1 as transistors                           at vdd/2
ZC                  zc_cmp's output and its wire load, into an            adc_bridge, both thresholds
                    sg13g2_buf_1 as transistors                           at vdd/2
PRE20A, GA[2:0]     an sg13g2_buf_1 as transistors, with 40 fF of wire,   dac_bridge into that buffer,
                    driving the preamp's tap switches and pga_dec         1 ns edges, unknown at vdd/2
==================  ====================================================  ==============================

An adc_bridge whose two thresholds differ reports an unknown state while an edge passes between
them, and an unknown clock or data edge leaves the kit's flip-flop models unknown until the next
reset, so both thresholds are equal. A dac_bridge drives an unknown output to half the supply,
where the buffer passes it on and the testbench's check finds it. A kit buffer as transistors on
the clock made every clock edge a burst of short time steps and cost four times the analysis time,
so the clock pin carries only its gate capacitance. The logic core's own supply current is not
simulated (datasheet, section 6).

5.2 Sequence
------------

One transient of 2 ms a corner runs the sequence in the table below. The clock runs at 100 kHz
from 10 us, and RST_N rises at 25 us, midway between two rising edges. The tone is 1 kHz, at full
scale for 20 dB + 18 dB (0.8 Vpp differential) until 1 ms, then 20 dB below full scale for
20 dB + 21 dB. It changes level at one of its zeros, and each request falls midway between two
crossings.

==========  ==========================  ==============================================================
Time        Pins                        Expected
==========  ==========================  ==============================================================
0 to 25 us  10 dB + 21 dB, RST_N low    reset code, 10 dB + 0 dB
25 us       RST_N rises                 10 dB + 21 dB at once, on the seventh clock (90 us)
0.25 ms     20 dB + 18 dB, one write    applied at the next crossing of OUTN, a full-scale change
1.0 ms      tone 20 dB lower            OUTN 14 mV peak about VCM
1.25 ms     20 dB + 21 dB               applied at the next crossing, with 3 mV of comparator offset
==========  ==========================  ==============================================================

The offset is planted as a 3 mV threshold shift (the PSP instance parameter delvto, set with
``alter``) of zc_cmp's INP device, so the product's netlist is simulated unchanged. The shift is
-3 mV at the low supply (ss_cold, ss_hot) and +3 mV at the others (tt, ff_hot), so both signs run.
Before each change OUTN swings more than the offset plus the hysteresis (review finding M3). The
time-out is shown by the logic testbench only, because a 20 ms run with the clock running would
take about an hour a corner.

The post (``python3 -m coamic.post chain``) reads the requests from the pins and the applied code
from PRE20A and GA. It fails when a request is not applied before the next one, when the first
request after reset waits for a crossing, or when an applied-code pin is more than 10 % of the
supply from both rails at a falling clock edge. It prints the time from RST_N to the first change,
the time and phase of each later change from the nearest crossing of OUTN through VCM, the level of
OUTN at the change, and the gain error of each setting, from 50 us after its change to the next
change or level step, against its nominal value. The gain error is the figure of the row function.
It also prints the level of OUTN at zc_cmp's switching in the small tone, which shows the planted
offset (the comparator's delay included).

The supply testbench runs the top cell with the clock running and the pins at 20 dB + 21 dB, and
averages the supply current over the last five clock periods of 150 us, after the logic has
applied the code.
