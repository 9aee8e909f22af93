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

3.2 Uneven phases (open)
------------------------

The latch input and dummy inverters trip near 0.75 V, because pfet_01v8 is
in weak inversion at mid-rail. Rising and falling nodes are read about 3 ns
apart, so the phase steps alternate near 5.7 ns and 11.9 ns (ring period
123 ns, tt, code 12). A pfet_01v8_lvt input device with a longer nfet puts
the trip near 0.90 V in a DC check, at an estimated 3 uA more. It is not
applied yet, so a time stamp can be up to 3 ns off an ideal 14-phase
reading.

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

5 Layout
========

The drawn core is placed by layout/core.tcl with the kit's device
generators, one subcell for each device size. Every band holds a P row and
an N row between its vdd and vss rails, with metal2 columns to metal1
tracks. The seven ring stages sit in a row in the order 1, 7, 2, 6, 3, 5, 4,
so that no hop spans more than two tiles, and every node track spans exactly
two tile pitches. Each stage's tap stage sits under its load and takes the
node on one straight column. The tap's two inverters and the latch sit
under the tap stage. The DAC's 86 unit sources form a point-symmetric array
of four rows with a dummy at both ends of every row, and ring_bias and the
two MIM decoupling capacitors sit beside the DAC switches. ``make layout``
builds the core and ``make layout-image`` draws doc/core_layout.png with
scripts/core_image.py.

The wiring capacitance of each net, summed over all capacitors of the
extracted netlist (parasitics "c", ``signoff extract signoff/core.toml
wetick_core`` on commit a83f2de), is given in the table below. The
schematic's estimate was one 1 um x 1 um MIM capacitor (about 3 fF) on each
ring node and one 2 um x 2 um on hold.

=================================  ===============  ===================  ========================
Net                                Wiring           Part to vdd and vss  Part to other ring nodes
=================================  ===============  ===================  ========================
r1 to r7                           13.1 to 14.4 fF  4.8 to 8.5 fF        2.3 to 3.5 fF
s1 to s7 (tap stage outputs)       6.8 to 7.1 fF    3.6 to 3.8 fF
t1 to t7 (latch inputs)            3.0 to 3.1 fF    0.9 fF
hold                               40.5 fF          13.9 fF
ibp                                102.3 fF         49.2 fF
ibn                                98.5 fF          60.8 fF
=================================  ===============  ===================  ========================

5.1 Half-dummy units in the DAC array
-------------------------------------

The first array gave its free places to a dummy drain net only, so those
units kept their gate on nb. LVS found 82 nfet_01v8 groups in the layout
against 81 in the schematic (``signoff extract``, first layout). Free places
are now drawn as dummies with gate, source and drain on vss, which LVS
drops.

5.2 Metal1 notches at the terminal vias
---------------------------------------

The first ``make layout`` showed 6,308 met1.2 errors in Magic's full rules.
A source or drain stub 0.26 um high joined the device pad to a via pad
0.38 um high, leaving a 0.06 um notch on both sides. The stubs are now as
high as the via pads.

5.3 Shared vss rail between two bands
-------------------------------------

The ring and latch bands first shared one vss rail. Columns from both sides
ended on it at nearly the same place, and both bands drew their own taps
under it, which broke via.2, met2.2, mcon.2 and licon.2. Every band now has
its own rails. Two vdd rails that face each other lie 0.9 um apart, so
their n-wells merge (1.2 um left a 0.3 um gap, nwell.2a).

5.4 MIM via stack too close to the plate
----------------------------------------

The top plate's via3 and via2 stack first sat 0.75 um from the capacitor
and broke capm.11 (unrelated metal3 near the MIM). It now sits 1.55 um from
the plate.

5.5 Missing node printed as a figure
------------------------------------

The cycle count of benches/cycles.ctl went on after a missing node and
printed the previous node's count under the missing name. Its test
(tests/core/test_cycles.tcl) caught it. A node without a waveform now
prints no figure, so its row fails.

5.6 Node wiring slows the ring (open)
-------------------------------------

Drawn wiring adds 13 to 14 fF to each ring node, about four times the
schematic's 3 fF estimate. Part of it couples neighbouring nodes that switch
in opposite directions. The table below gives the full-swing frequency of
ring_clk from the core bench at codes 0 and 31. The first topology is the
ring before the tap stages, the tap topology has tap stages feeding the
latches directly, and the present one adds the tap's two inverters.

=========================================  =========  ==========  ===========================================
Core                                       Code 0     Code 31     Run
=========================================  =========  ==========  ===========================================
first topology, schematic, no wire caps    7.63 MHz   14.66 MHz   build/runs/core_tt_sch, tt
first topology, first layout               2.43 MHz   4.61 MHz    build/runs/core_tt_1, tt
first topology, second layout              2.64 MHz   5.06 MHz    build/runs/core_tt_2, tt
tap topology, schematic, no wire caps      7.41 MHz   17.51 MHz   build/runs/core_tt_sch2, tt
tap topology, extracted                    2.64 MHz   6.24 MHz    build/runs/core_signoff_1_report, tt
present topology, schematic, no wire caps  7.15 MHz   16.91 MHz   build/runs/core_tt_sch3, tt
present topology, extracted                2.56 MHz   6.06 MHz    build/runs/core_signoff_2_report, tt
present topology, extracted                3.02 MHz   6.62 MHz    build/runs/core_signoff_2_report, ss
present topology, extracted                1.97 MHz   4.68 MHz    build/runs/core_signoff_2_report, ff
=========================================  =========  ==========  ===========================================

The ring nodes' own wiring causes the loss. With the capacitors on r1 to
r7 taken out of the tap topology's extraction, code 31 runs at 19.74 MHz at
tt. With those on the starve nodes (ps, ns and nm) taken out instead, it
runs at 5.22 MHz, slower than the full extraction, because those capacitors
feed each stage's edges (build/runs/diag, 5 us runs). Three changes were
tried on the first topology: node tracks end to end on shared levels and
off neighbouring levels, bias and starve nets in channels beyond the rows,
and no middle channel with each node dropping straight from its load. They
took the first layout's 15.8 to 17.8 fF down to 11.9 to 14.1 fF. Wider or
narrower spacing of the node tracks (0.6 um and 2.4 um pitch) and node
tracks next to the P row gave 13.4 to 14.1 fF on the tap topology, no
better than the 1.2 um pitch.

The tile pitch is set by the four starve units of each ring stage and of
its tap stage, and every node track must span two tiles. The row is met at
every corner, but at ff code 0 gives exactly the 10 cycles that it needs,
and code 31 no longer reaches the calibration window. Either the ring's
stages are drawn as a compact row with their starve units apart, or the
DAC's range is set again from the extracted core.
