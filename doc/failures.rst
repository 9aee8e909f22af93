.. ===========================================================================
.. failures.rst  design failures met, with cause and fix
.. ===========================================================================

=========================
Wetick design failures
=========================

Each failure met while the channel was designed is listed with its cause and
its fix, or with the reason it is still open. Figures name the run that
gave them.

1 Comparators and bias
======================

1.1 Mirror ratio set by width in weak inversion
-----------------------------------------------

A stage tail mirrored by a wider device gave 745 nA where 400 nA was
intended, because of the narrow-width effect in weak inversion. Every ratio
is now set by counts of equal unit devices.

1.2 Hysteresis current from one long, narrow device
---------------------------------------------------

A W 0.42 um, L 20 um source was four to seven times off its W/L ratio and
moved with the corner. Its nfet_01v8 model bin also has a negative Pclm at
ss and -20 C, which stops plain ngspice and leaves the operating point
unconverged under signoff. A series stack of five W 2 um, L 2 um units
into a multi-unit diode, with a single-unit output, replaced it.

1.3 Shared steering node oscillated at ff
-----------------------------------------

While stage 2 sat at the inverter's trip point, both hysteresis switches
were partly on and formed a conductance between the stage-1 outputs. The
result was a 0.6 us limit cycle (189 edges on the slow ramp). Each side now
has its own current source with no common node.

1.4 Hysteresis lost in DC sweeps
--------------------------------

With ngbehavior=hsa every DC point restarts with gmin stepping, so a sweep
does not follow the hysteretic branch. Both comparator benches use
transient ramps instead.

1.5 Stage-1 balance misread the hysteresis
------------------------------------------

Reading the input where the stage-1 outputs cross gave 0.19 mV at ff against
a true 0.85 mV, because stage 2 flips away from that balance. Hysteresis is
measured at the output on 38 uV/us ramps.

1.6 Pulse lost or cut short on very slow ramps
-----------------------------------------------

On a 38 uV/us ramp the stage-2 output crosses the output inverter's trip
point slowly, so the comparator output fell over about 300 ns and the
pulse generator gave a 10 ns pulse on the falling crossing (comp_p at
0.45 V, tt, design run with a 2 ns step). A Schmitt trigger at the stage-2
output then snapped the edges but added up to 0.65 mV of hysteresis and
still stretched pulses to 65 ns (ss) and 160 ns (ff). The Schmitt trigger
now follows the first inverter, where its threshold split is worth little
at the input, and a driver follows it. The crawl bench gives one pulse a
crossing of 30 to 51 ns at every corner.

1.7 Fast output edge kicked the comparator back
-----------------------------------------------

With the sharp output, the falling crossing of the 0.45 V and 0.60 V
comparators gave three edges (tt and ff, comp bench), and a 2 ns-step run
showed the output rising again 76 ns after it fell. The output edge coupled
through the gate of the hysteresis switch into stage 1. The switch is now
driven from the first inverter's node, which has the same polarity and a
slower edge, and the comp bench counts one edge a crossing at every corner.

2 Event path
============

2.1 Pulse of 6.6 ns instead of 40 ns
------------------------------------

Large starve mirrors (four W 1 um, L 2 um devices) sat between the rail and
the switch of the delay cell. When the switch closed, their drain charge
was shared onto the delay node and their gates were disturbed. One small
starve device a side (W 0.42 um, L 2 um) and about 100 fF of decoupling on
ib and on the inner nfet gate give 37 to 42 ns at tt (event bench).

2.2 Switch on the rail side bent the ramp
-----------------------------------------

With the switch moved to the rail side the pulses were 125 ns and 169 ns.
The mirror of the side being turned off kept feeding the delay node from
its charged source node, and the source step on the other side pulled the
nfet gate down by 25 to 65 mV. The mirror is back at the rail with the
switch at the output.

2.3 Hold latches flipped by the solver
--------------------------------------

With trapezoidal integration and steps near 1 ns, the encoder's hold
latches flipped while evt was still high (11 to 14 of 14 codes), which the
circuit cannot do while both NAND inputs are high. A run with 0.05 ns steps
held every code. The event bench runs with gear integration, reltol 1e-4
and trtol 2, and its pulse widths agree within 0.1 ns with a 1 ns-step gear
run. The channel bench, with trapezoidal integration, recorded no wrong
code at any corner.

2.4 Strobe delay doubled
------------------------

A buffer added on the encoder's hit input inverted the edges, so the weak
pfets instead of the weak nfets set the rising delay of evt, which went
from 10.5 ns to 22.8 ns. The weak pfets were widened to 2.2 um and the
delay capacitors reduced, for 10.3 ns at tt.

3 Time base
===========

3.1 Ring 13 % fast at first
---------------------------

The first DAC (6.25 nA LSB, 38-unit base) gave 6.80 to 12.82 MHz at tt,
because each ring node came out near 12 fF instead of the planned 20 fF.
A 35-unit reference diode (5.71 nA LSB) and a 37-unit base give 6.02 to
11.51 MHz (32-code sweep at tt on the schematic core).

3.2 Uneven phases
-----------------

The latch input and dummy inverters tripped near 0.75 V, because pfet_01v8
is in weak inversion at mid-rail. Rising and falling nodes were read about
3 ns apart, so the phase steps alternated near 5.7 ns and 11.9 ns (ring
period 123 ns, tt, code 12). Each ring node now drives a tap, a copy of the
next ring stage (same switches, en devices and four starve units a side on
ibp and ibn), and the tap drives its latch through two minimum inverters.
Every ring stage has the en devices of stage 1, tied on in stages 2 to 7,
so the seven stages and their taps are equal. The phase latch keeps only
its pass gate, output inverter and keeper. The hold sweep gives steps of
0.84 to 1.18 of T/14 at tt (run phases_tt2, read again after a fix of the
bench's shift sum), 0.93 to 1.07 at ss (run phases_ss) and 0.77 to 1.25
at ff (run phases_ff).

3.3 Hold kicked the ring through the taps
-----------------------------------------

With each tap driving its latch directly, the hold sweep at tt saw each hit
slow the ring by about 0.33 ns (300 hits spaced T/200 apart covered only
states 0 to 9 of 14, phase bench at tt). The pass gate's charge and the
latch node's change of load moved the starved tap output, which couples to
its ring node through the switch overlap. Two minimum inverters now sit
between every tap and its latch, so hold never changes the tap's load. The
probe hits of the phase bench then gave 0.03 ns a hit at tt.

3.4 DAC range too narrow across crossings
-----------------------------------------

With a 37-unit base the code-31/code-0 ratio was 1.91 at tt. Code 31
reached only 8.50 MHz at ff, 1.9 V, 85 C, high R and C, and code 0 gave
7.41 MHz at ss, 1.7 V, -20 C, low R and C, so both ends cleared the
calibration window by only 2 %, before extraction. The base is now 25
units, and every DAC unit is W 1 um, L 4 um (about 5 % current mismatch a
unit, against 9 % for the earlier W 0.5 um, L 2 um unit in weak inversion).
With a 29-unit reference diode, code 0 still reached 7.18 MHz at
ss_1v7_cold_low (6.6 % below the window) against 9.41 MHz for code 31 at
ff_1v9_hot_high (13.1 % above, runs ring_ss_1v7_cold_low_d29 and
ring_ff_1v9_hot_high_d29), so the diode went to 30 units to even the two
margins. Code 0 then lies 9.9 % below the window at ss_1v7_cold_low and
code 31 8.5 % above it at ff_1v9_hot_high (runs ring_range_ss_1v7_cold_low
and ring_range_ff_1v9_hot_high, stopped after the range figures).

3.5 Slow DAC start after the supply ramp
----------------------------------------

The larger units put about 0.7 pF of gate on the DAC reference node, which
the 200 nA reference charges after the supply ramp. The ring's first cycle
came near 2.4 us at tt, so the short runs of the ring bench, which measured
from 2 us, found no eighth cycle before their stop and the bench failed.
They now measure from 3.5 us. The start-up rows count from 6 us and are not
affected.

3.6 Steps still alternate by up to 25 % (open)
----------------------------------------------

The steps still alternate, long while a node rises and short while one
falls (1.18 and 0.82 of T/14 at tt, 1.25 and 0.77 at ff). The ff figures
meet the 25 % rows only by less than the sweep's resolution (0.52 ns,
about 6 % of a step). A starved stage has a band of input
voltage in which both switches conduct and only the difference of its
starve currents moves the output. The ring node is large and moves little
in that band, but a tap output is small, so the tap decides near one edge
of the band, and the sign of its current difference picks the edge. A
pull-up of five units against four in ring_bias did not move the steps
(0.82 to 1.18 at tt with a 34-unit diode, run phases_tt_trim), which fits
that picture, and the bias was set back. A tap with a defined decision
point (for example unequal unit counts in the tap alone, so it always
decides at the same edge) is the next step. Until then the steps depend
on the sign of a small current difference, which mismatch can change.

3.7 Carry step read low after a code change
-------------------------------------------

The first DAC carry bench switched codes with the ring stopped for 100 ns
and measured from 0.3 us into each code. It read the 15-16 carry as
-1.24 % and the 7-8 carry as 2.15 % at tt (run dac_tt), while separate
steady runs gave 8.746 MHz at code 15 and 8.976 MHz at code 16 (+2.6 %,
scratch run msb_tt).
The DAC output settles for about a microsecond after many units switch,
so the bench now measures from 1.4 us into 3 us slots. A search window
counts for 16 us after its 0.5 us settling cycle, so the error of that
first microsecond is about 0.1 % of a count.

4 Benches
=========

4.1 Mixed-signal runs three times slower than the ring alone
-------------------------------------------------------------

ngspice cuts trtol from 7 to 1 as soon as an XSPICE device is present, so
the calibration deck took 10,830 time points for 5 us against 3,300 without
the logic. The cosimulated benches set xtrtol to 7, as in every other bench.
Against trtol 1 (and against reltol 1e-4) the ring period then reads about
0.7 % long (54.94 ns against 54.55 ns, 5 us runs of the calibration deck at
tt with an early ring).

4.2 Double clock edges into the logic
-------------------------------------

The first calibration run at tt stopped each counting window after 24 to
29 reference cycles instead of 32 and chose code 25 (10.43 MHz). The
bridges into the logic had separate low and high thresholds, so an edge
sampled between them passed through x, and Verilog counts 0 to x and x to 1
as two rising edges. The bridges now have one threshold at mid-supply.

4.3 Calibration count one high
------------------------------

The first ring_clk edge comes about 10 ns after each restart and was
counted as a cycle, so a window read one edge more than its whole cycles
and the search aimed at 127 cycles. The logic now takes whole cycles as
edges less one, and the test ring restarts from its stopped state as the
circuit does. The calibration bench then gave 7.946 MHz at code 11 at tt
(count 127 at code 11 and 129 at code 12).

4.4 Icarus shim deadlock under load
-----------------------------------

In the first whole sign-off run, the three cosimulated runs that started
together (calibration at tt, channel searches at ss and ff) stopped after
one second of CPU time and never went on. Both threads of ngspice's Icarus
shim were waiting on their condition variables, a lost hand-over that ran
alone did not show. The cosimulated benches now watch the CPU time of
ngspice, kill a run whose CPU time stops for 60 s and start it again, at
most three times in all. A run that stalls three times fails its bench.
