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

1.8 Hysteresis source without room at fs, 1.9 V, 85 C
-----------------------------------------------------

comp_n gave 0.888 to 0.951 mV of hysteresis on c4 to c7 at fs, 1.9 V,
85 C (comp bench, build/runs/comp_fs_1v9_hot_before), under the 1 mV
floor. Its hysteresis current came from a pfet_01v8 source above the
stage-1 outputs, which sit one pfet_01v8_lvt diode drop below vdd, and the
source had 0.105 V of room there. Each side now sinks its current from the
other stage-1 output through an nfet_01v8 mirror, which has over 1 V of
room at every corner. With the full current the hysteresis rose to 2.28 mV
at that corner (build/runs/comp_fs_1v9_hot_sink), so the current was cut
from 5 nA to 4 nA (stack current divided by five). The comp bench then gave
the figures below at the crossed corners (build/runs/comp_crossed).

=================  ========  ========  ==========  ==========  =========  =========  ======
Corner             hyst min  hyst max  spread p    spread n    s2 margin  tail room  extra
                   mV        mV        us          us          V          mV         edges
=================  ========  ========  ==========  ==========  =========  =========  ======
ff_1v7_hot_low     1.271     1.443     0.614       0.500       0.633      594        0
ss_1v7_hot_high    1.275     1.823     0.503       0.300       0.680      507        0
ss_1v7_cold_low    1.265     1.506     0.444       0.100       0.626      235        0
ff_1v9_hot_high    1.251     1.606     0.602       0.502       0.804      793        0
sf_1v7_cold        1.200     1.322     0.402       0.101       0.522      207        0
fs_1v7_cold        1.272     1.493     0.400       0.199       0.607      333        0
sf_1v9_hot         1.193     1.644     0.602       0.300       0.710      683        0
fs_1v9_hot         1.234     1.767     0.580       0.500       0.845      810        0
tt_1v7_cold        1.253     1.363     0.400       0.196       0.600      270        0
tt_1v9_hot         1.233     1.765     0.601       0.400       0.732      747        0
=================  ========  ========  ==========  ==========  =========  =========  ======

1.9 comp_p noise above one sixth of the hysteresis
--------------------------------------------------

The first noise bench estimated each comparator's input-referred rms noise
from .noise at the stage-1 outputs, from 100 Hz to 1 GHz, over the gain at
100 Hz. comp_p gave 229 uV at tt, 214 uV at ss and 239 uV at ff, against
166.6 uV, one sixth of the 1 mV least hysteresis; comp_n gave 101, 95 and
112 uV (build/runs/noise_locked). The white input noise of comp_p is near
148 nV/rtHz at tt, and its stage 1 has a gain of only 2.9 to 3.7, because
its weak-inversion nfet_01v8_lvt loads have about the transconductance of
the pair. That estimate integrated the noise over stage 1's own band, while the
comparator's band is set by the high-impedance output of stage 2. An ac
design run of comp_p at tt put the first at 1.5 MHz and the second at
300 kHz. The ladder's middle tap
makes 48 to 52 nV/rtHz of thermal noise (61 to 83 uV rms), so res_high_po
is noisy in .noise as expected, and that noise is part of every figure.

Attempt 1 took the noise at the stage-2 output instead, with each
comparator held just short of its rising trip point (output low, stage 2's
output at 55 % of the supply, both hysteresis switches static), and divided
it by the gain from the input to that node at 100 Hz. A plain .op inside
the hysteresis window lands on either stable solution, so a DC servo in the
bench holds the stage-2 output at its level; its loop is open above about
1e-10 Hz. The bench voids its figures when a comparator is off that
operating point. The figures are given in the next table (build/runs/noise_tt,
build/runs/noise_ss and build/runs/noise_ff), and the row is met at all
three corners, so the comparator was not changed.

======  ==============  ==============  ===============
Corner  comp_p largest  comp_n largest  ladder tap l4
        uV rms          uV rms          uV rms
======  ==============  ==============  ===============
tt      121.5           89.1            70.9
ss      125.8           87.9            61.3
ff      115.7           83.8            82.5
======  ==============  ==============  ===============

The falling trip is not in the bench. Its decision is made low on stage 2's
swing, where the switch driven by the stage-2 output turns on while stage 2
leaves its rail, so the gain there is never the open-loop gain alone. Design
runs of the same deck with the stage-2 output held at 0.15 to 0.3 V and the
output high gave 73 to 138 uV for comp_p at the three corners, the largest
with stage 2 near its rail (build/explore, not a sign-off folder). Noise
below 100 Hz is also left out, because it moves the trip point like offset.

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

3.2 Uneven phases (open under mismatch)
---------------------------------------

The latch input and dummy inverters were first pfet W 0.84 um and nfet
W 0.42 um, both L 0.5 um. They tripped near 0.75 V, because the long
pfet_01v8 is in weak inversion at mid-rail. Rising and falling nodes were
read about 3 ns apart, so the phase steps alternated near 5.7 ns and
12.8 ns, 0.62 to 1.40 of T/14 at tt (code 11, period 127.9 ns, run
phases_z2), and the rows phase_step_min and phase_step_max were missed.

Attempt 1 fed each latch from a tap, a copy of the next ring stage (same
switches, en devices and four starve units a side on ibp and ibn), through
two minimum inverters, and made every ring stage a NAND of equal shape. The
hold sweep gave steps of 0.84 to 1.18 of T/14 at tt (run phases_tt2), 0.93
to 1.07 at ss (run phases_ss) and 0.77 to 1.25 at ff (run phases_ff), all
on the schematic. The taps doubled the core's transistors, and the whole
channel no longer ran inside CI's time (3.8), so the taps were taken out
again.

The free-running ring at the code nearest 8 MHz shows where the reads must
fall (scratch runs phases_wave, node waveforms from 2.9 us to 4 us). The
crossings of all seven nodes at one level are evenly spaced at 0.85 V at
tt (steps 0.98 to 1.04 of T/14), 0.80 V at ss and 0.93 V at ff, near 0.48
of the supply, and each 0.1 V off that level moves every other step by
about 0.28 of T/14. That level is set by the ring's own switches, which
are L 0.15 um. Widening the L 0.5 um pfet hardly moved the trip point
(0.74 to 0.76 V at tt for three times the width, DC sweep), whereas an
L 0.15 um inverter at the switches' 2:1 width ratio trips at 0.88 V at tt,
0.81 V at ss and 0.94 V at ff, and so follows the ring across process.

Attempt 2 made the latch input and dummy inverters pfet W 1.9 um and nfet
W 0.95 um at L 0.15 um, a width that keeps the node load (period
127.98 ns against 127.91 ns at code 11, tt). It met the rows at every
corner and in the three mismatch samples, but sample 3 reached 1.24 of
T/14, and every process corner still read rising nodes a little early: in
the ring runs at tt, ss, ff, sf and fs the steps that follow a falling
node were 0.09 to 0.20 of T/14 shorter than the others.

Attempt 3, the present design, sets the ratio to 3:1 (pfet W 2.2 um, nfet
W 0.73 um, L 0.15 um). In the ring runs that difference is within 0.09 of
T/14 at the five process corners (at ss and ff with W 2.1 and 0.7 um,
which differ only in the period), and the period at code 11 is within
0.3 % of the first cut's. No transistor was added. The figures of both
attempts are given in the next table (hold sweep on the schematic core).

=======  ===================  ====  ==========  ========  ========  =================
Attempt  Corner               Code  Period      Shortest  Longest   Run
=======  ===================  ====  ==========  ========  ========  =================
2        tt                   11    127.98 ns   0.890     1.105     phases_mismatch_2
2        ss                   8     126.05 ns   0.862     1.142     phases_ss_1
2        ff                   19    123.36 ns   0.879     1.125     phases_ff_1
2        tt, three samples    4-28  121-128 ns  0.764     1.237     phases_mismatch_2
3        tt                   11    127.47 ns   0.953     1.037     phases_tt_3
3        ss                   8     125.64 ns   0.896     1.104     phases_ss_2
3        ff                   19    123.09 ns   0.940     1.092     phases_ff_3
3        tt, three samples    4-28  120-128 ns  0.788     1.328     phases_tt_3
=======  ===================  ====  ==========  ========  ========  =================

Run phases_ss_1 was made before the bench fix described at the end of
this note. Attempt 3 meets phase_step_min and phase_step_max at every corner and
phase_step_min_mismatch, but mismatch sample 1 reaches 1.33 of T/14
(samples 2 and 3 give 0.88 to 1.13 and 0.92 to 1.13). Its start deck,
rerun with the node waveforms saved (scratch run phases_wave), shows why:
every node rises from 0.6 V to 1.2 V in about 9.2 ns and falls in 5.1 ns,
so its pull-up starve current is about 45 % below its pull-down and the
evenly read level drops by about 0.08 V. That imbalance comes from the
single-device mirrors of ring_bias that make ibp and ibn (3.9), and no
trip point serves both signs of it. Free-running runs with eight further
seeds (11 to 18, scratch run phases_wave, steps from the latch inverter
outputs, which agree with the hold sweep within about 0.03 of T/14) left
four samples of eight outside 0.75 to 1.25 with attempt 2 and two with
attempt 3. The mean difference between the steps after falling and after
rising nodes was -0.15 and 0.00 of T/14, so attempt 3 is the centred
design and attempt 2 met the three fixed samples only through its offset.
The row phase_step_max_mismatch stays on the pending list until the
ring_bias mirrors have more units.

The bench needed two fixes on the way. Its 330 hits cover about 1.18
periods, and in mismatch sample 1 the early and late passes disagreed by
about 0.07 ns where they overlap, which put states 11 and 12 out of order
and gave no figure. The sweep is now judged on the last period of hits
alone. The ring of mismatch sample 2 was too slow at code 16 to give 17
edges between 2.5 us and 4.8 us, so the probe and start runs now reach
6 us.

3.3 Hold kicked the ring through the taps
-----------------------------------------

This was met in attempt 1 of 3.2, before the taps were taken out.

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
margins. Code 0 then lay 9.9 % below the window at ss_1v7_cold_low and
code 31 8.5 % above it at ff_1v9_hot_high (runs ring_range_ss_1v7_cold_low
and ring_range_ff_1v9_hot_high, stopped after the range figures). Those
figures are of the tap topology. With the first-cut ring back (3.8), a
26-unit diode left code 31 only 6.0 % above the window at ff_1v9_hot_high
against 14.5 % for code 0 at ss_1v7_cold_low (run ring_z1), so the diode
is now 25 units.

3.5 Slow DAC start after the supply ramp
----------------------------------------

The larger units put about 0.7 pF of gate on the DAC reference node, which
the 200 nA reference charges after the supply ramp. The ring's first cycle
came near 2.4 us at tt, so the short runs of the ring bench, which measured
from 2 us, found no eighth cycle before their stop and the bench failed.
They now measure from 3.5 us. The start-up rows count from 6 us and are not
affected.

3.6 Taps still alternated by up to 25 %
---------------------------------------

This was met in attempt 1 of 3.2, before the taps were taken out.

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

3.8 Tap topology too slow to simulate
-------------------------------------

The taps of 3.2 and the separate starve units took the core from 161 to
411 transistors with the same DAC. The code search on the schematic core took
1,125 s of CPU at tt against 501 s before (run cal_tt), and on the
extracted core the cal bench did not finish inside its 30 minutes (run
cal_tt_ext8, search done at code 11 with counts 127 and 130). A 4 us run of
the core alone cost the same CPU on the schematic without wire loads and on
the extraction, but the extracted ring ran 2.8 times slower, so a ring
cycle costs about 2.8 times as much once extracted. The whole channel at tt
on the extracted core simulated 10 us in 470 s of CPU (run chan_probe), so
its 107 us run alone would take about 84 minutes, and the search before it
about 33 more. That is past CI's two hours for three corners side by side.
The ring, the latches and ring_bias went back to the first cut, and the
wider DAC of 3.4 was kept. The drawn core of section 5 drew the tap
topology and went out with it. The first-cut core has since been drawn
again (section 5), and the benches simulate its extraction.

3.9 Range moved by mirror mismatch (open)
-----------------------------------------

The carry bench with three fixed-seed mismatch samples at tt (run dac_z2)
gave code 0 at 3.65 to 6.59 MHz against 5.28 MHz without mismatch (the
lowest read 3.56 MHz with the bench of 3.10, run dac_1). The reference path
had few devices: the 200 nA reference passed pfet mirrors of two W 1 um, L
2 um units in the DAC, and single W 1 um, L 1 um (W 0.5 um for the nfets)
devices in ring_bias, whose threshold mismatch (about 8 mV) moves their
current by 10 to 20 % each in moderate inversion. Operating points of 20
seeds at code 0, with the ring's starve drains held at 0.9 V, put the
spread of the ring's mean starve current at 15 % (one sigma, scratch runs).

In a first change each ring_bias diode became four ring units (W 0.5 um or
W 1 um, L 1 um) at the ring's unit current, fed four times the DAC current
by 16 pfet units against 4 in the DAC current's diode (W 1 um, L 4 um), so
every starve unit of the ring still carries the DAC current. The DAC
reference pair became 8 units of W 1 um, L 4 um a side. The operating
points put the spread at 9.2 %, and the carry bench gave code 0 at 4.50 to
5.62 MHz (run dac_2) with the range at tt unchanged (run dac_ring_2). With
all devices but one group ideal (a scratch variant with 4 reference units a
side) the shares were 7.1 % for the ring_bias diodes, 3.7 % for the DAC
reference pair, 2.0 % for the ring_bias pfets, 1.7 % for the ring's starve
devices, and 0.9 % each for the DAC units and the bias cell.

That change slowed the start. The 64 um2 of pfet gate on the reference node
and 80 um2 on the DAC output start near vdd after the supply ramp and are
pulled down by only 200 to 300 nA, so ibn came up at 3.3 us against 2.4 us,
and at code 12 the ring was still 1.7 % slow at 3.5 us against 0.7 % before
(scratch runs on the ring bench's netlists). The ring bench's coefficient
runs measure from 3.5 us and read 0.194 %/C against 0.149 %/C for the old
design (run dac_ring_0), though both gave 0.17 %/C from 8 us.

The pfet mirrors now get their matching from overdrive rather than from
area: W 1 um, L 4 um units, 2 a side in the DAC reference, and 1 against 4
in ring_bias, which keeps 8 um2 and 20 um2 of gate on those nodes. ibn
comes up by 3 us as before. The operating points put the spread at 10.8 %,
and the carry bench gave code 0 at 4.23 to 5.32 MHz (run dac_3). The ring
bench at tt gave code 0 at 5.17 MHz, code 31 at 12.25 MHz, ratio 2.37,
margins 32.7 % and 47.2 %, step at 8 MHz 2.79 % (code 13), and 0.135 %/C
(run dac_ring_3). The higher overdrive lowers the current by about 2 %, so
code 31 now clears the window by 7.8 % at ff_1v9_hot_high (10.5 % before)
and code 0 by 13.1 % at ss_1v7_cold_low (11.1 % before, runs
dac_ring_3_ffhh and dac_ring_3_sscl). The extra current is 1.72 uA: the
bias cell and the core at code 12 drew 9.20 uA against 7.48 uA at tt
without mismatch (scratch run), about 3.1 uW more.

A spread of 11 % is more than those two margins, so mismatch can still
bring an end of the range inside the window at a crossed corner. No row
takes the range with mismatch yet. The ring_bias diodes are what remain,
and they can shrink their share only with more units at the ring's unit
current, four times the bias current each time their share halves.

3.10 Carry step read past the ring stop
---------------------------------------

The same run gave a 1-2 carry step of 7.54 % in sample 2 against the 6 %
own row, and 4.30 % and 4.40 % in the other samples. The DAC units are not
the cause. A W 1 um, L 4 um unit has 2.1 mV of threshold mismatch in the
kit, or about 6 % of its 8 nA in weak inversion, so the 1-2 step, which
takes one unit out and two in, spreads by about 0.35 % of the 26-unit
current. Operating points of the bench's own netlist for that sample gave
DAC current steps of 3.93 % and 3.55 % at the 0-1 and 1-2 carries. That
sample ran at 3.6 MHz at code 0. Below 4 to 4.7 MHz (depending on where
the first edge falls) 6 cycles from 1.4 us into a slot need more than the
1.5 us left before the ring stops, so the last edge came after the restart
and read the code low by a varying amount.

The bench now takes the whole cycles from 1.4 us to 50 ns before the stop.
With the design unchanged it gave 4.23 %, 4.80 % and 4.43 % (run dac_1).
The frequency steps were 1.03 to 1.13 times the current steps, the most in
the slow sample: with a ring_bias mirror far off, the ring's current does
not follow the DAC current in proportion. After the change of 3.9 the
largest step was 4.55 % (1-2 carry, sample 1) and the least 1.93 % (15-16
carry, sample 1, run dac_3).

The unit groups of the DAC are now one device each with its unit count as
mult. The kit divides a device's threshold mismatch by the square root of
W L mult, so a group of n units spreads as n separate units do, and the
core fell from 228 to 152 transistors for the simulator.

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

4.5 Channel check took a ripple as a crossing
---------------------------------------------

The channel check accepted any stamp up to 2 us after its crossing, so a
slip of one ring period (126 ns) or one prescaler turn (503 ns) passed, and
it took the first rise and fall of the input at each tap. In one run a
60 ps re-crossing of the input and the level-7 tap was read as the falling
crossing, and the correct record was judged 23.7 us late. The channel deck
now measures every crossing of the input and each tap (up to six each way),
the check drops a crossing that the input undoes within 5 ns together with
its return, and a stamp must lie within 100 ns of the median delay of its
comparator type and direction.

4.6 Icarus shim time reversal
-----------------------------

The calibration bench at ss, 1.7 V, 85 C, high R and C printed
"Error: time reversal (8.6750606e-05->8.675052827e-05) in Icarus Shim VPI!"
where the logic restarts the ring, and the bench failed on the Error line.
The shim prints it when ngspice rejects a time point after the logic has
run up to it. The reversal was 78 ps. Every logic input passes an
adc_bridge with a 0.1 ns delay, so a reversal shorter than that delivers no
input late, and the benches now accept such a reversal and print the
longest as reversal_ps. A longer one still fails the run, and every ring
start and cal_done in the logic's log is checked against the circuit's en
and cal_done. With the logic's outputs buffered by sky130_fd_sc_hd__buf_2
cells, the same corner gave no reversal at all: code 11, 8.1182 MHz, search
done 86.75 us after reset release, reversal_ps 0
(build/runs/cal_ss_1v7_hot_high).

4.7 make channel stopped on signoff's status
--------------------------------------------

signoff sim exits non-zero while any row of a bench has no figure, and the
channel bench has model_agreement with no model yet. make channel ran for
69 minutes, printed 14 correct and 0 wrong, exited 2 and never printed the
event list. It now runs the bench in the background, prints the simulated
time of the search and of the channel run every 5 us of simulated time,
prints the event list, counts and power, and exits by the verdicts of the
channel_correct and channel_wrong rows alone. On a fresh clone of commit
432647d with an empty home folder, make channel showed the simulated time
throughout, printed 14 correct and 0 wrong (largest distance from a
median delay 41.7 ns, level 1 rising), code 11 and 29.70 uW, and exited 0
after about 70 minutes, while signoff sim itself exited 1 on
model_agreement.

4.8 Logic image lost in a path with capitals
--------------------------------------------

The first whole run of this change, in a clone under a folder whose name
held capitals, ran every cosimulated bench with dead logic: the cal deck
printed "wetick_cosim.vvp: Unable to open input file" under a lowercased
path, and d_cosim found 0 of the 21 inputs. ngspice lowercases the model
line that carries the image's path. The decks now name the image relative
to the folder that ngspice runs in, and a run under a folder with capitals
(run Cal_Upper) loaded it.

5 Layout
========

layout/core.tcl draws the core with the kit's device generators, one
subcell for each device size, and ``make layout`` builds it. Every band
holds a P row and an N row between its vdd and vss rails, with metal2
columns to metal1 tracks. The seven ring stages sit in a row in the order
1, 7, 2, 6, 3, 5, 4. A tile holds a stage's load inverter, its switch pair
and its latch input inverter, so the node's own terminals lie symmetric
about the switch gate and every node track spans two tiles plus one slot.
The two one-tile hops (4 to 5 and 7 to 1) are drawn as long. The starve
units are not in the tile: two bands of P units above the ring and two of
N units below it hold two units of each stage, so the tile pitch is 5.8 um
against 13.9 um for the earlier drawing. Each latch body sits beyond the
starve bands (even positions below, odd positions above) and takes its
input inverter's output on one column through gaps in the starve bands.
The DAC's 81 unit sources form a point-symmetric array of four rows with a
dummy at both ends of every row. The DAC reference pair (diode, copy, copy,
diode), ring_bias and the two 9 um x 9 um MIM decoupling capacitors (ibp to
vdd, ibn to vss) sit beside the DAC switches. The hold column runs right of
the ring and latch bands, away from the bias spine (5.8). In ring_bias the
DAC current diode sits amid its four-unit copy, and the ibn diode and its
copy alternate in common centroid under the ibp diode. LVS merges the
parallel units against the schematic's mult devices. ``make layout-image``
draws the picture doc/core_layout.png.

The wiring capacitance of each net, summed over all capacitors of the
extracted netlist (parasitics "c", ``signoff extract signoff/core.toml
wetick_core``), is given in the table below. It includes the coupling to
each device's own other terminals (a node to its load's and input
inverter's outputs, about 1.5 fF). The earlier tap-topology drawing gave
13.1 to 14.4 fF on r1 to r7, 2.3 to 3.5 fF of it to other ring nodes, and
40.5 fF on hold.

=================================  =============  ===================  ========================
Net                                Wiring         Part to vdd and vss  Part to other ring nodes
=================================  =============  ===================  ========================
r1 to r7                           7.6 to 8.6 fF  2.7 to 3.2 fF        2.6 to 3.5 fF
dn (latch input inverter outputs)  5.9 to 7.1 fF  2.7 to 3.5 fF        0.5 to 0.7 fF
ps1 to ps7                         5.4 to 7.0 fF  3.8 to 4.5 fF        0.3 to 0.5 fF
ns1 to ns7                         4.3 to 5.4 fF  3.1 to 3.4 fF        0.2 fF or less
hold                               40.0 fF        17.3 fF
ibp                                65.4 fF        43.5 fF
ibn                                70.6 fF        51.0 fF
=================================  =============  ===================  ========================

The ring nodes carry 0.3 fF more than with the earlier load and latch input
inverters of L 0.5 um. ibp and ibn grew with the wider ring_bias, and
12.4 fF of their wiring lies between the two.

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

5.6 Node wiring slows the ring
------------------------------

The earlier drawing added 13 to 14 fF to each ring node, about four times
the schematic's 3 fF estimate, and its ring ran about three times slower
than the schematic. The table below gives the full-swing frequency of
ring_clk from the core bench at codes 0 and 31 for that drawing. The first
topology is the ring before the tap stages, the tap topology has tap
stages feeding the latches directly, and the present one adds the tap's
two inverters.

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

In that drawing the tile pitch was set by the four starve units of each
stage, and every node track spanned two tiles of 13.9 um. Node tracks end
to end on shared levels, bias and starve nets in channels beyond the rows,
no middle channel, and 0.6 um to 2.4 um track pitch took the nodes only
from 15.8 to 17.8 fF down to 11.9 to 14.4 fF.

The present drawing puts the starve units in bands of their own and draws
the first-cut ring again. Its nodes carry 7.6 to 8.6 fF (table of section
5), against a goal of about 5 fF. The node tracks lie at 0.6 um pitch,
where a 1.2 um pitch gave 7.8 to 8.8 fF. What is left is in three nearly
equal parts: the track and columns over the substrate and rails, the
coupling to the other nodes (each stage's switch gate column runs beside
its drain column, and four node levels share the channel), and the
coupling inside the devices to their own outputs. The tile is 5.8 um
because each starve band needs a gap for the latch and second-band links;
three slots alone would give 4.35 um. Shorter tracks and the node tracks
on their own levels next to the rows are the next steps.

The table below compares the ring bench at tt on the schematic core (with
its 1 um x 1 um wire-load estimates, commit 4d9fd4f) and on the first
extraction of this drawing, both with the 200 nA reference and the sizes
before 3.9.

==========================  ===========  ===========  =========  =========  =========  ==============================
Core                        Code 0       Code 31      Margin 0   Margin 31  CPU        Run
==========================  ===========  ===========  =========  =========  =========  ==============================
schematic, wire estimates   5.284 MHz    12.569 MHz   31.2 %     51.1 %     348 s      build/runs/layout_ring_sch_tt
extracted                   3.618 MHz    8.799 MHz    52.9 %     5.8 %      632 s      build/runs/layout_ring_tt
==========================  ===========  ===========  =========  =========  =========  ==============================

The extracted ring ran about 31 % slower, and code 31 cleared the window
by only 5.8 % at tt. Both runs simulate the same times, and the extracted
core cost 1.82 times the CPU of the schematic core per simulated
microsecond.

The drawing now has the mirrors of 3.9 and the load and latch input
inverters of L 0.15 um. With the 200 nA reference the core bench on its
extraction gave 3.26 and 7.80 MHz at tt, 4.13 and 9.16 MHz at ss and 2.51
and 5.95 MHz at ff for codes 0 and 31 (``signoff run signoff/core.toml``,
build/runs/layout2_core_signoff.log), about 9 % below the first extraction.
The DAC reference is now six 50 nA units of the bias cell (300 nA), which
gives the ring bench figures of the next table on the extraction. The
core bench with 300 nA gave 25 and 60 cycles (5.03 and 12.03 MHz) at tt
(build/runs/layout2_core_tt_300n).

================  =========  ==========  ========  =========  =====  ========  =====  ===================================
Corner            Code 0     Code 31     Margin 0  Margin 31  Ratio  Step      CPU    Run
================  =========  ==========  ========  =========  =====  ========  =====  ===================================
tt                5.079 MHz  12.152 MHz  33.9 %    46.1 %     2.39   2.82 %    515 s  build/runs/layout2_ring_m6_tt
ss                6.165 MHz  13.207 MHz  19.7 %    58.7 %     2.14   3.42 %    512 s  build/runs/layout2_ring_m6_ss
ff                3.936 MHz  9.444 MHz   48.7 %    13.5 %     2.40   2.29 %    536 s  build/runs/layout2_ring_m6_ff
ss_1v7_cold_low   6.163 MHz  13.203 MHz  19.7 %    58.7 %     2.14   3.38 %    475 s  build/runs/layout2_ring_m6_ss_1v7_cold_low
ff_1v9_hot_high   3.936 MHz  9.444 MHz   48.7 %    13.5 %     2.40   2.38 %    490 s  build/runs/layout2_ring_m6_ff_1v9_hot_high
================  =========  ==========  ========  =========  =====  ========  =====  ===================================

The two margins that bound the range are 19.7 % for code 0 at
ss_1v7_cold_low and 13.5 % for code 31 at ff_1v9_hot_high. Scaled in
proportion to the reference, they would be equal near 310 nA. Five units
would put code 31 at ff_1v9_hot_high about 5 % inside the window and seven
would leave code 0 at ss_1v7_cold_low only about 6 % below it, so six
units lie nearest the centre. Both margins now exceed the 11 % spread of
3.9 (one sigma, tt), which no row takes yet.

The extracted core has 293 transistors and two MIM capacitors. They are
the 282 units of the schematic's 152 devices and the 11 dummies of the DAC
array, so no drawn device can go without a change of the schematic. The
extraction gives no nrd or nrs, so every transistor carries two internal
source and drain nodes in the simulation.

5.7 Extracted core costs more per iteration
-------------------------------------------

The extraction gives its transistors no nrd or nrs, so the kit's model
takes its default of 0.14/W squares on each side, about 74 ohm for W 1 um,
and each transistor gets an internal source and drain node. The schematic
sets both to zero. Scratch decks of 6 us at code 31 and tt, on the core of
the first drawing of section 5, gave the figures below.

=========================================  ==========  ======  =============
Core netlist                               Iterations  CPU     Per iteration
=========================================  ==========  ======  =============
schematic                                  33,257      26.9 s  0.81 ms
extraction                                 29,103      42.9 s  1.47 ms
extraction without its capacitors          39,786      50.1 s  1.26 ms
extraction with nrd and nrs set to zero    28,934      28.2 s  0.98 ms
=========================================  ==========  ======  =============

The internal nodes account for most of the cost, and the extraction is the
sign-off's own output, so it is simulated as it is. The channel bench's
search on that extraction took 859 s of CPU at tt against 701 s on the
schematic (run probe_channel_tt). Its channel run had reached 81 us of
107 us when the bench's 90-minute time-out stopped it, under a load of
about 15 on 8 cores from other runs. The cal, phases and channel benches
now have time-outs of 60, 60 and 130 minutes, and the sign-off runs start
before the own tests in CI.

5.8 Hold kicked the starve bias
-------------------------------

On the extracted core the hold sweep of the phases bench found no phase
steps. Its 330 hits, each meant to land T/280 later in the ring's period
than the one before, covered only 0.001 of a period at tt, -0.049 at ss,
0.043 at ff and 0.008 in mismatch sample 3 (runs pre_phases_tt,
pre_phases_ss and pre_phases_ff), so
the ring locked to the hits. The hold spine column ran beside the ibn
column at 0.6 um pitch over the whole height of the ring and its starve
and latch bands, which put 3.4 fF between hold and ibn, the starve gate
bias of every ring stage. A hold edge stepped ibn by a few tens of
millivolts, and in weak inversion that moved every stage's pull-down
current by tens of percent until the ring_bias diode recovered. On the
schematic, which has no such wire, each hit shifted the ring by 0.025 ns
at tt (run phases_tt_3).

The hold column now runs right of the ring and latch bands, 1 um beyond
the last latch, where no bias wire or ring node track passes. The
decoupling capacitors grew from 2 um x 2 um (9.5 fF) to 9 um x 9 um
(169 fF), the largest square whose top plate vias stay inside the bias
band, so the core is no wider. The ibp capacitor now goes to vdd, the
source of the pfet starve devices, so that a supply step leaves their
gate to source voltage in place. The coupling of hold in the extraction
is given in the table below (pairs summed over the extracted netlist).

==========================  ==============  =============
Capacitance                 Before          After
==========================  ==============  =============
hold to ibn                 3.423 fF        0.022 fF
hold to ibp                 0.060 fF        0.009 fF
hold to r1 to r7            none extracted  none extracted
ibn decoupling, to vss      9.5 fF          169 fF
ibp decoupling              9.5 fF, to vss  169 fF, to vdd
==========================  ==============  =============

The phases bench at tt on the new extraction (run layout3_phases_tt) gave
the figures of the next table. The ring no longer locks, and the mean
shift of a hit is 0.04 to 0.10 ns, against 0.025 ns on the schematic.

=================  ====  =========  ========  ========  ==============
Run                Code  Period     Shortest  Longest   Shift of a hit
=================  ====  =========  ========  ========  ==============
tt                 13    124.98 ns  0.907     1.087     0.087 ns
tt, sample 1       17    125.22 ns  0.852     1.137     0.102 ns
tt, sample 2       9     126.16 ns  0.821     1.168     0.042 ns
tt, sample 3       9     124.98 ns  0.798     1.320     0.097 ns
=================  ====  =========  ========  ========  ==============

Steps are in T/14. phase_step_min, phase_step_max and
phase_step_min_mismatch are met at tt, and phase_step_max_mismatch is
missed by sample 3 at 1.32. The three samples on the schematic spread
about as far (0.788 to 1.328, run phases_tt_3), so the miss is the
mismatch spread of 3.2 and not the hold wire. The nominal steps spread a
little wider than on the schematic (0.953 to 1.037). The ss and ff
corners were not run on this drawing.

The range hardly moved. The ring bench at tt gave code 0 at 5.082 MHz,
code 31 at 12.160 MHz, ratio 2.39, margins 33.8 % and 46.2 % and a step of
2.71 % at code 13 (run layout3_ring_tt), against 5.079 MHz, 12.152 MHz,
2.39, 33.9 %, 46.1 % and 2.82 % before (run layout2_ring_m6_tt).

5.9 Crowbar current of the L 0.15 um read inverters
---------------------------------------------------

The channel power on the extracted core rose to 83.05 uW at tt, 38.01 uW
at ss and 213.97 uW at ff (CI run of commit 39952cf), against the 60 uW
limit at tt and 29.7, 24.9 and 45.6 uW before (CI run of commit 24a8d61).
The latch input inverters and the ring's load inverters went from L 0.5 um
to L 0.15 um at W 2.2 / 0.73 um for even phases (3.2). Every ring node
swings in about 10 to 20 ns, so each of these 14 inverters conducts from
vdd to vss for much of every edge, 16 million edges a second. The
schematic runs of 3.2 did not print the power.

Candidates were compared in two scratch decks. Run power_trip sweeps each
inverter alone for its trip point and drives it with 15 ns ramps into
3 fF for the charge drawn from vdd in one 135 ns cycle. Run power_core_i
runs the extracted core at code 13 and tt from a 300 nA reference sink,
with the candidate sizes written into the extracted netlist, and averages
the core's vdd power from 4 us to 8 us. The next table gives the figures
(W of pfet / nfet, both devices of one L).

=================================  =====================  ======  ==========  =========
Inverter                           Trip at tt, ss, ff     Charge  Core power  Period
=================================  =====================  ======  ==========  =========
L 0.15 um, 2.2 / 0.73 (3.2)        0.893, 0.810, 0.972 V  125 fC  65.0 uW     126.28 ns
L 0.5 um, 0.84 / 0.42 (first cut)  0.741, 0.689, 0.792 V  10 fC   24.8 uW     120.04 ns
L 0.15 um, 1.26 / 0.42             0.893, 0.816, 0.983 V  63 fC
L 0.5 um, 0.63 / 0.42, lvt pfet    0.924, 0.870, 0.971 V  54 fC
L 0.2 um, 2.2 / 0.42               0.855, 0.783, 0.946 V  29 fC   32.5 uW     126.80 ns
L 0.19 um, 2.2 / 0.42              0.865, 0.792, 0.959 V  34 fC   33.6 uW     125.61 ns
L 0.25 um, 1.26 / 0.42 stacked     0.857, 0.783, 0.953 V  14 fC   26.5 uW     122.21 ns
L 0.19 um, 2.3 / 0.42, drawn       0.867, 0.792, 0.963 V  34 fC   33.6 uW     126.69 ns
=================================  =====================  ======  ==========  =========

Narrower devices at L 0.15 um halve the charge but also the node load
(3.7 fC of input charge against 6.5 fC), and the lvt pfet keeps the trip
point only at a width that saves little. From L 0.15 um to 0.19 um the
nfet's current at the trip point falls by about half at the least width,
while pfet_01v8 keeps most of its strength. Longer devices pull the trip
point down as in 3.2. The stacked nfet draws the least, but adds 14
transistors and a wider tile, and its lighter load speeds the ring by 3 %.

The read inverters are now pfet W 2.3 um and nfet W 0.42 um, both
L 0.19 um, with no transistor added. They trip at 0.48, 0.47 and 0.51 of
the supply at tt, ss and ff (0.769 V at sf and 0.973 V at fs, against
0.769 V and 1.039 V before), and the extra 0.1 um of pfet width keeps the
period at code 13 within 0.3 % of the old core's. The last row comes from
the new extraction (``signoff run signoff/core.toml``, SIGNOFF PASS), on
which the core draws 33.6 uW against 65.0 uW. The channel should therefore
come to about 52 uW at tt (83.05 uW less the 31.4 uW saved).

The ring bench at tt on the new extraction (run power_ring_tt) gave code 0
at 5.037 MHz, code 31 at 12.211 MHz, ratio 2.42, margins 34.4 % and
46.8 % and a step of 2.79 % at code 13 (7.939 MHz), against 5.082 MHz,
12.160 MHz, 2.39, 33.8 %, 46.2 % and 2.71 % before (run layout3_ring_tt).

The phases bench at tt without mismatch samples (run power_phases_tt)
gave steps of 0.900 to 1.104 of T/14 at code 13 (period 125.34 ns),
against 0.907 to 1.087 before (run layout3_phases_tt). The steps after
rising and falling nodes now differ by up to 0.19 of T/14, as the lower
trip point predicts. A hit shifts the ring by 0.30 ns on average against
0.087 ns, and the sweep still resolves 0.52 ns. The cause of the larger
shift has not been traced.

With the benches' 2 ns largest step (5.10), the sweep of 330 hits covered
only 0.959 of a period at tt and 0.957 in mismatch sample 2 (run
final_phases), and gave no figure there. The shift of a hit varies with
the phase it lands in, so the mean that the start run takes from ten hits
can fall short of the sweep's. The sweep now takes 450 hits, planned to
cover about 1.6 periods. The next table gives the figures on this
extraction (steps in T/14).

==============  ====  =========  ========  ========  ===============  =======================
Run             Code  Period     Shortest  Longest   Mean hit shift   Run folder
==============  ====  =========  ========  ========  ===============  =======================
tt              13    125.43 ns  0.898     1.159     0.074 ns         final_phases_tt450
tt, sample 1    17               0.797     1.137     0.326 ns         final_phases_tt450
tt, sample 2    18               0.798     1.236     0.414 ns         final_phases_tt450
tt, sample 3    14               0.808     1.242     0.300 ns         final_phases_tt450
ss, 330 hits    7     124.04 ns  0.865     1.148     0.534 ns         final_phases
ff, 330 hits    25    122.71 ns  0.876     1.173     0.005 ns         final_phases
==============  ====  =========  ========  ========  ===============  =======================

Every phase row is met on this extraction, phase_step_max_mismatch by
0.008 of T/14 in sample 3. The ss and ff sweeps with 450 hits gave 0.855
to 1.133 and 0.876 to 1.173 (run final_phases_ssff450). The channel bench
at tt on this extraction gave 52.24 uW, 14 crossings correct and none
wrong (run fast3_channel_tt). The core at the first cut's sizes drew
24.8 uW, so about 9 uW of crowbar current is left, and the stacked nfet
would save about 7 uW of it.

5.10 CI over its time on the extracted core
-------------------------------------------

CI took 130 minutes on 8 cores (CI run of commit 39952cf), over the
100-minute target and the 120 minutes CI allows. The chain at tt, the
search on the core and then the whole channel from its code, took
1,798 s and 5,536 s of CPU, one after the other. Its 684,906 iterations
cost 8.1 ms each, where the same deck alone on a lightly loaded machine
takes 4.7 ms (scratch run speed_A), so eight busy jobs slow each one by
about 1.7.

Scratch decks at code 14 and tt on the extraction of section 5.8 (runs
stepcheck) gave the ring periods of the next table, over 4.9 us.

==========================  =========  ==========  ======================
Step control                Period     Iterations  Against converged run
==========================  =========  ==========  ======================
1 ns largest step           122.21 ns  20,411      +0.04 %
1 ns, device bypass         125.19 ns  20,036      +2.48 %
2 ns largest step           122.05 ns  13,443      -0.10 %
2 ns, device bypass         123.65 ns  13,297      +1.22 %
0.25 ns, reltol 1e-4        122.17 ns  67,997      converged
==========================  =========  ==========  ======================

Device bypass saved a quarter of the channel's CPU, where the front end
sits still between crossings, but it moved the ring period by over 1 %,
so it is not used. The time-base benches now take a 2 ns largest step.
The ring bench at tt then reads the period 0.107 % short of the converged
run (run fast2_ring_tt), against 0.088 % long at 1 ns. A 3 ns largest step
took more iterations than 2 ns in the channel deck (runs speed_C and
speed_E). On the extraction of 5.9 the error is larger at slow and cold
corners: 0.53 % at ss and 0.31 % at ff, and up to 0.83 % at the crossings
(tt, 1.7 V, -20 C), all long (crossed run of commit 5e74c17, table in the
Wetick crossed corners, section 2.2). The DAC's step near 8 MHz is 2.2 % to
4.1 %, so a calibrated code stays the one the converged ring would pick
or its neighbour, and the model of the next issue reads its table with the
same step control as the channel.

The error also differs between neighbouring codes. At tt, 1.7 V, -20 C
(run stepcold, 8 cycles from 3.5 us) codes 8 and 9 gave the frequencies of
the next table, so the step between them reads 4.17 % at 2 ns, 3.04 % at
1 ns and 3.58 % converged. The ring bench's 4.06 % at that crossing
(Wetick crossed corners, section 2.2) was therefore put down to the step
control and kept on the pending list. Note 5.11 found that the bench's
window, not the step control, made most of it.

==========================  ==========  ==========  ======
Step control                Code 8      Code 9      Step
==========================  ==========  ==========  ======
2 ns largest step           7.986 MHz   8.319 MHz   4.17 %
1 ns largest step           8.090 MHz   8.336 MHz   3.04 %
0.25 ns, reltol 1e-4        8.059 MHz   8.348 MHz   3.58 %
==========================  ==========  ==========  ======

The channel bench also starts the channel beside the search, from the
code that the search found at that corner in earlier runs (fast3_channel_tt
and final_cal), and starts it again from the searched code if the two
differ. A stale entry costs the
search's time and never changes a result, and the bench prints
expected_code_used. The chain at tt is then the channel alone. With both
changes the channel bench at tt (run fast3_channel_tt, under a load of
about ten jobs) took 1,289 s of CPU for the search and 4,050 s for the
channel, which ran beside it from the expected code, against 1,798 s and
5,536 s one after the other before. .ci/run on a fresh clone of commit
c6c3a50 then took 76 minutes on 8 cores, and the expected code held at
every corner.

5.11 Step read before the ring had settled
------------------------------------------

The ring bench read the step near 8 MHz over 8 cycles from 3.5 us. At tt,
1.7 V, -20 C that gave 4.06 % against the 4 % of ring_step (crossed ring
run of commit 5e74c17), and note 5.10 put the excess down to the 2 ns
step control. Scratch decks on the extracted core at that crossing, codes
8 and 9 over 36 cycles from 3.5 us (run stepctl), showed two other causes.
The ring had not settled: at the converged step the period at code 8 fell
from 127.6 ns in the first cycle after 3.5 us to 122.7 ns eight cycles
later, and stayed at 122.5 ns from about 5 us, because the DAC's reference
node still charges after the supply ramp, more slowly when cold. And at
the 2 ns step single periods scatter by about 1 % either way (117.7 to
121.0 ns at code 9 after settling), so the two edges of an 8-cycle window
move its mean by a few tenths of a percent.

Over cycles 12 to 36 the four step controls of the next table give the
same step, 3.18 % to 3.24 %; the 2 ns step reads both periods about
0.45 % long. Iterations are for both codes together.

==========================  ==========  ==========  ======  ==========
Step control                Code 8      Code 9      Step    Iterations
==========================  ==========  ==========  ======  ==========
2 ns largest step           123.12 ns   119.25 ns   3.24 %  56,200
1 ns largest step           122.67 ns   118.87 ns   3.20 %  82,324
Gear, 1 ns largest step     122.74 ns   118.96 ns   3.18 %  124,070
0.25 ns, reltol 1e-4        122.52 ns   118.75 ns   3.18 %  260,678
==========================  ==========  ==========  ======  ==========

Tighter control at 2 ns over the old window was also run (run stepctl):
trtol 3, trtol 1, Gear and reltol 1e-4 cost 1.7, 2.6, 1.8 and 2.9 times
the iterations of the 2 ns step and did not change the settling, so the
step control stays as note 5.10 left it. The ring bench now waits until
5 us and reads 16 cycles for the step, the coefficients and the period
against the converged run, and the converged run prints the settling left
in that window (the period of its first 8 cycles over its last 8, minus
one) for the own row ring_settled, at most 0.2 % either way.

6 Model
=======

6.1 Ring runs for the model 0.10 % slow against the channel
-----------------------------------------------------------

The first ring runs for the model's table drove the core's en and code
inputs through the kit's buffers from plain sources, with the channel's
2 ns largest step. At code 13, tt, the ring settled at 125.246 ns (run
measure, the ring decks of commit 7d2b228), while the channel's ring ran at 125.104 ns over
its 700 cycles (run channel_tt, commit 6d7775a). The model's stamps then
fell behind the transistors' by 18 ns at the first crossing and by 80 ns
at the ninth, on course for about 110 ns at the last. The cause is the
solver, not the circuit. d_cosim's bridges add time points at every logic
event, and with them the ring reads 0.10 % shorter, as V1 found for other
step controls. The same core with the logic under d_cosim and the stored
code loaded ran at 125.114 ns (run cosimring). The ring runs now use the
calibration deck's set-up with cal_load, and take their start edges from
the clk_ref edge at which the logic raised ring_en. The model then ran at
125.113 ns, its first edge came within 1 ps of the channel's, and the
worst stamp difference over the 14 crossings was 17.9 ns (run measure2
of commit c5eb03d against run channel_tt).

6.2 Delay law bent below 25 mV/us
---------------------------------

A least-squares line d0 + k/S through the 5, 25 and 50 mV/us ramps missed
the 25 mV/us delay of the nfet_01v8_lvt comparators' rising crossings by
up to 21 ns (level 4: 732, 667 and 616 ns at 5, 25 and 50 mV/us, tt, run
ev). Their delay hardly grows between 25 and 5 mV/us, so the line through
all three tilts away from the slopes that matter. The channel's input
crosses its levels at 25 to 38 mV/us, so the law is now fitted through
the 25 and 50 mV/us ramps, and the 5 mV/us ramp is the check. Its worst
residual, 342 ns at 5 mV/us, is written in the parameter file's comment.

6.3 Event-path ramps took a third of an hour
--------------------------------------------

With the channel's 2 ns largest step, one ramp through all levels at
50 mV/us took 326 s of CPU time, and the 5 mV/us ramp would have taken
about 2,700 s (runs event50 and ev, tt). The ramps now move the input at
their slope only near each level (within 10 mV at 5 mV/us, within 20 mV
above 10 mV/us, which covers the comparator's delay) and at 50 mV/us in
between.

Attempt 1 also took a 10 ns largest step, since the ring that sets the
channel's 2 ns is idle in these runs. At 50 mV/us, tt, every delay stayed
within 5.6 ns of the 2 ns run for a third of the CPU time (runs event50
and event50s). At ff the 25 mV/us ramp then failed: hit and evt switched
inside one 10 ns step, hit's crossing fell on the step's grid, and evt's
interpolated rise came before hit's, so evt_down_1 found no edge (run
model_ff of commit a94eb72). The ramps went back to the 2 ns step, and
the channel bench runs only the 25 and 50 mV/us ramps that the delay law
is fitted from. The 5 mV/us check runs in the model bench.

6.4 Ring still settling after the code change
---------------------------------------------

After the stored code is applied and the ring starts, its period grows by
about 0.3 % over the first 10 us (code 13, tt: 124.83 ns over cycles 1 to
21, 125.19 ns over cycles 20 to 60, then within 0.03 ns of 125.23 ns to
100 us, run ring13_long). A constant period taken from the early cycles
would have moved the last stamp by tens of nanoseconds. The model's period
is therefore a line through the rising edges from 10 us after the start,
and its second edge is that line's, so every edge from 10 us on falls on
the transistors' within the period's scatter. The first edge keeps its
measured time.

6.5 Ring run at the wrong code under load
-----------------------------------------

In the first CI run with the model (commit 7e7b7db), about 24 ngspice
processes shared 8 cores, and five of the channel bench's ten ring runs at
tt ran at another code than their logic's log gave: codes 12, 13, 24, 28
and 31 ran as 4, 4, 16, 20 and 23, so the table lost its shape, the
model's ring ran at 168.6 ns and ts_error_ns read 23,555 ns. The same deck
at code 13 with the same logic image ran at code 13 when it was run again
alone. The Icarus shim had dropped one or two of the DAC bits that change
on the same clk_ref edge, with no time reversal in the log. Every ring run
now saves d0 to d4, its code is read from their levels at the end of the
run, and a run that ran another code is run again, twice at most, before
the bench fails.

7 Logic
=======

7.1 Logic power twice the plan's
--------------------------------

The plan gives the logic 7 uW at 8 MHz. The flow's power report, with the
activity of a gate-level run of the routed netlist (a stored code, the
ring at 8 MHz and 50 crossings 4 us apart), gave 18.5 uW on the first
routed netlist, 17.5 uW once the record register and word gates sat behind
the write-control gate and the search's count and borrow were held still
between uses (flow bench run of commit c3c5faf), and 16.6 uW with clock
trees of clkbuf_1 in place of clkbuf_2 and clkbuf_4 (commit fa21dd5). What
is left follows the ring: the prescaler, its falling-edge copy and the evt
synchroniser clock seven flops at 8 MHz, and their clock tree and the
gates that decode the prescaler toggle with them. With the channel's
52.24 uW at tt, the sum is 68.9 uW against the goal's 60 uW. The channel's
share comes down with the core's read path (design review D1), and the
goal stays on the pending list until then.

7.2 Flow bench timed out under CI's load
----------------------------------------

The flow bench's time-out was 15 minutes, set from one run of 354 s on 2
cores (commit fa21dd5). In the CI run of commit 1d06216 the flow had
reached the fourth iteration of detailed routing when the time-out ended
it, so the five flow rows and the logic's power had no figure and the run
ended in SIGNOFF FAIL; every other row was met. Alone on the same machine,
``tclsh flow/run.tcl`` on that commit took 623 s (1,048 s of CPU), most of
it pin access and detailed routing (six iterations, 722 violations down
to 0), and gave the same slacks, no violations and 16.641 uW. The flow
shares 8 cores with about a dozen other runs in CI, so the time-out is now
40 minutes, four times the run alone. No figure, row or limit changed.
