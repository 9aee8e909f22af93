.. ===========================================================================
.. datasheet.rst  wetick channel datasheet
.. ===========================================================================

=========================================
Wetick level-crossing ADC channel
=========================================

1 Description
=============

Wetick converts a slow sensor signal into crossing records. Seven
continuous-time comparators compare the input with the taps of a
res_high_po ladder at 0.45 V to 1.35 V in 150 mV steps. A crossing makes a
current-starved XOR pulse, the pulses of all levels meet in a
delay-balanced OR tree, and its output (hit) closes seven latches on the
nodes of a 7-stage current-starved ring. The latch word gives the phase of
the ring to 1/14 of a period. An encoder gives the level and direction and
a strobe (evt) 10 ns after hit, at which the logic takes the prescaler.

The ring is trimmed by a 5-bit current DAC. After reset the logic counts
ring cycles over 32 cycles of the 2 MHz reference and searches the code for
128 cycles, which sets 8 MHz. The same counter, a 2-bit prescaler at the
ring frequency and a 14-bit coarse count at a quarter of it, supplies the
coarse time stamp.

The time-base core (ring, DAC, phase latches and ring_bias) is drawn, and
every core figure below is from its extraction (capacitance only). The
comparators, pulse generators, OR tree, encoder, ladder and bias are
schematic netlists with junction areas.

2 Pins
======

The channel's pins are listed in the following table.

=============================  =====  ==============  ==========================================
Pin                            Dir    Level           Meaning
=============================  =====  ==============  ==========================================
vin                            in     0.3 to 1.5 V    signal, from a 10 kOhm source
vref_lo, vref_hi               in     0.3 V, 1.5 V    ladder ends
ibias                          in     1 uA            bias current into a diode-connected nfet
clk_ref                        in     2 MHz CMOS      calibration reference
rst_n                          in     CMOS            asynchronous reset, released on clk_ref
cal_load, cal_code_in[4:0]     in     CMOS            load a stored code in place of the search
cal_done, cal_code[4:0]        out    CMOS            search status and result
rec[23:0], rec_valid           out    CMOS            oldest record, clk_ref domain
rec_ack                        in     CMOS            reader takes the shown record
vdd, vss                       --     1.7 to 1.9 V    supply
=============================  =====  ==============  ==========================================

A record holds coarse[13:0], pre[1:0], phase[3:0], level[2:0] and dir, from
the most significant bit down. Level 1 to 7 is a crossing, and dir is 1 for
a rising one. The time stamp is coarse x 56 + pre x 14 + phase, in units of
1/14 of a ring period, and the first ring_clk edge after the ring starts is
stamp 14. Level 0 with dir 0 is a wrap record, which marks stamp 0 of the
next epoch of 2^14 x 56 stamps, and level 0 with dir 1 is a lost-records
marker, written after one or more records were dropped on a full FIFO.

rec and rec_valid change only on a rising clk_ref edge. At a rising edge
where rec_valid and rec_ack are both 1, the shown record is taken, and from
that edge on rec shows the next record or rec_valid is 0. A reader that
holds rec_ack at 1 takes one record a clk_ref cycle.

3 Operating conditions
======================

The channel is specified over the corners in the next table.

======  =======  ======  =====  =============
Corner  Process  Supply  Temp   R and C
======  =======  ======  =====  =============
tt      tt       1.8 V   27 C   typical
ss      ss       1.7 V   -20 C  high
ff      ff       1.9 V   85 C   low
======  =======  ======  =====  =============

Each block's shortest bench was also run at ten crossings of process,
supply, temperature and passives, outside CI. Those results are in
Wetick crossed corners, section 2.

4 Characteristics
=================

The figures of every row, at each corner, are in the results table of the
README, with the run that made each. The supply current of each block at
tt is given in the next table, with the run that made each figure.

========================================================  ============  =================================
Block                                                     Current       Run
========================================================  ============  =================================
ladder, from the references                               2.0 uA        comp bench, tt
comparator, comp_p (with 200 nA bias)                     1.03 uA       comparator operating point, tt
comparator, comp_n (with 200 nA bias)                     1.16 uA       comparator operating point, tt
pulse generators, OR tree and encoder                     0.72 uA       event bench, tt (idle)
core at code 13 (extracted)                               18.7 uA       run power_core_i, tt
whole channel, logic not counted                          52.24 uW      channel bench, tt, CI run
channel and logic (not within the specification's 60 uW)  68.9 uW       goal row, tt, CI run of 895d564
========================================================  ============  =================================

The first four rows come from the block benches of 2026-12-19 and the
core's from failure note 5.9. The channel's CI run is that of commit
c6c3a50. The core's read inverters still draw about 5 uA of crowbar
current at tt (failure note 5.9).

The idle current of the event path is 2.39 uA at ff, over its 1.5 uA share
of the power budget, because of leakage at 85 C. The whole channel draws
109.84 uW at ff and 34.87 uW at ss (channel bench, CI run of commit
c6c3a50).

The channel's records at tt are drawn in the next figure over its input,
one period of a 10 kHz, 1.2 Vpp sine through 10 kOhm. Each record is
placed at its stamp's time and its level. All 14 are correct, and at tt the
model's stamps lie within 17.9 ns of them (run channel_tt2 of commit
93dc1ee, signoff sim).

.. figure:: channel_tt.png

   Input and stamped crossings of the whole channel at tt (transistors,
   extracted core, logic under d_cosim).

5 Blocks
========

5.1 Comparators
---------------

Each comparator has a differential input stage with diode loads and a
cross-coupled pair of ratio 0.7, a current-mirror OTA as stage 2 and an
output chain of an inverter, a Schmitt trigger and a driver. The Schmitt
trigger gives a sharp output edge even on very slow inputs, so the pulse
generator always sees a clean edge. The three lower levels use a pfet_01v8 pair (W 40 um,
L 0.2 um, bulk tied to the common source) with nfet_01v8_lvt loads. The
four upper levels use an nfet_01v8_lvt pair (W 8 um, L 1 um) with
pfet_01v8_lvt loads of 16 um2. Each takes 200 nA from the bias cell and
draws 1.0 to 1.2 uA in all. A few nA steered by the first inverter's node into one
side of stage 1 give 1 to 2 mV of hysteresis, so a resting input does not
chatter.

The delay from the input crossing its tap to hit is drawn in the next
figure, from ramps through every level at 5, 25 and 50 mV/us with the ring
stopped. The model takes the law d0 + k/S of each level and direction from
the 25 and 50 mV/us ramps, where the channel's input crosses its levels
(25 to 38 mV/us). At 5 mV/us the delays lie up to 341 ns off that law at
tt (CI run of commit 895d564).

The schematics of the two comparator types are drawn in the next two
figures.

.. figure:: schematic_comp_p.png

   comp_p, the pfet_01v8 comparator of levels 1 to 3 (xschem).

.. figure:: schematic_comp_n.png

   comp_n, the nfet_01v8_lvt comparator of levels 4 to 7 (xschem).

.. figure:: comp_delay.png

   Comparator delay against input slope at tt, ss and ff (the model
   bench's block runs, schematic comparators; tt from the CI run of commit
   895d564, ss and ff from signoff sim runs model_ss and model_ff of the
   same bench).

5.2 Event path
--------------

The pulse generator is an XOR of the comparator output and a copy delayed
by a current-starved inverter pair, biased by 50 nA. Every OR-tree input
passes a NOR2, a NAND4 and two inverters. The encoder holds level and dir
in NAND latches while evt is high, so the code is stable from before evt
rises until it falls.

5.3 Time base
-------------

The ring has six starved inverters and a starved NAND for en. Each node
carries the next stage, one latch input, one buffer or dummy inverter and
about 8 fF of wire in the drawn core, so every node has the same load.
The DAC gives 25 + code units of 12 nA (its 300 nA reference over a
25-unit diode), and
ring_bias mirrors it 1:4 into the ring's starve devices. Each group of
equal units in the next table is one schematic device with its unit count
as mult, which the kit's mismatch model spreads as that many separate
units. With en low the ring stops with r1 high and ring_clk low, and the
latch word reads 1010101 (phase 13). Each latch has an input inverter, so
its load on the ring does not change with hold.

The ring's schematic is drawn in the next figure, and the drawn core
(ring, DAC, latches and ring_bias, made by layout/core.tcl) in the one
after it.

.. figure:: schematic_ring.png

   ring, seven current-starved stages with their latch-load copies
   (xschem).

.. figure:: core_layout.png

   Layout of the time-base core (Magic, drawn by layout/core.tcl).

The unit devices of the DAC and ring_bias are given in the next table.

=================================  ==========  ==========  ========  ==========
Group                              Cell        Device      Units     W / L (um)
=================================  ==========  ==========  ========  ==========
reference diode (MPR)              ring_dac    pfet_01v8   2         1 / 4
reference copy (MPC)               ring_dac    pfet_01v8   2         1 / 4
unit diode (MD)                    ring_dac    nfet_01v8   25        1 / 4
base (MU)                          ring_dac    nfet_01v8   25        1 / 4
bits 0 to 4 (M0 to M4)             ring_dac    nfet_01v8   1 to 16   1 / 4
switches (MSB, MS0 to MS4)         ring_dac    nfet_01v8   1 each    0.5 / 0.15
DAC current diode (MP1)            ring_bias   pfet_01v8   1         1 / 4
copy at four times (MP2)           ring_bias   pfet_01v8   4         1 / 4
ibn diode and copy (MN1, MN2)      ring_bias   nfet_01v8   4 each    0.5 / 1
ibp diode (MP3)                    ring_bias   pfet_01v8   4         1 / 1
=================================  ==========  ==========  ========  ==========

The DAC range of the extracted core at the three corners is given in the
next table (crossed ring run of commit 7fdffbf, which also runs the
three corners). The code-31/code-0 ratio of 2.14 to 2.46 leaves codes 0 and 31
at least 17.5 % and 11.0 % beyond the calibration window at the three
corners and at every crossed corner, and the step at the code nearest
8 MHz is 2.22 % to 3.38 % (Wetick crossed corners, section 2.2).

======  ===========  ============  =======
Corner  Code 0       Code 31       Ratio
======  ===========  ============  =======
tt      5.04 MHz     12.18 MHz     2.42
ss      6.33 MHz     13.60 MHz     2.15
ff      3.86 MHz     9.24 MHz      2.40
======  ===========  ============  =======

After calibration the period still follows supply and temperature. At the
code nearest 8 MHz it rises by 1.00 % per 10 mV of supply and by 0.18 %
per degree at tt on the extracted core (same run); the crossed-corner
table gives both at every corner.

The model bench's ring tables at the three corners are drawn in the next
figure. The model interpolates linearly between the measured codes.

.. figure:: ring_code.png

   Ring frequency against DAC code at tt, ss and ff (the model bench's
   ring runs, extracted core, logic under d_cosim; same runs as the
   delay figure).

The 14 latch words of one ring period, in the order the ring passes them,
are given in the next table. The logic decodes them to the phase.

=====  ========
Phase  q7..q1
=====  ========
0      1010100
1      1010110
2      1010010
3      1011010
4      1001010
5      1101010
6      0101010
7      0101011
8      0101001
9      0101101
10     0100101
11     0110101
12     0010101
13     1010101
=====  ========

The latch input, dummy and ring_clk input inverters are pfet W 2.3 um and
nfet W 0.42 um at L 0.19 um, a little longer than the ring's switches so
that their crowbar current stays small (failure note 5.9). They trip near
0.48 of the supply, where rising and falling nodes are read about evenly,
and follow that level across process. On the extracted core the hold sweep
gives steps of 0.90 to 1.16 of T/14 at tt, 0.86 to 1.13 at ss and 0.88 to
1.17 at ff, and 0.80 to 1.24 in three mismatch samples at tt (phases
bench, CI run of commit c6c3a50). At tt (code 13, period 125.4 ns) the
longest step is 10.4 ns against 9.0 ns for even phases, which bounds a
stamp's quantisation error. A word outside the 14 states is decoded to its
nearest state.

The phase starts that the model takes from one ring run at each corner
give the steps drawn in the next figure.

.. figure:: phase_steps.png

   Phase steps at tt, ss and ff from the model's parameters (same runs as
   the delay figure, extracted core).

5.4 Logic
---------

The logic is synthesisable SystemVerilog in the modules given in the next
table.

==================  ===============  =================================================
Module              Clock            Function
==================  ===============  =================================================
wetick_cal          clk_ref, gated   reset release, code search or stored code, ring start
wetick_timer        ring_clk         2-bit prescaler on both edges, 14-bit coarse count
wetick_capture      evt, ring_clk    level, dir, latch word and prescaler copies at evt
wetick_phase        --               latch word to phase 0 to 13
wetick_fifo         ring_clk, gated  record register, wrap and marker records, four words
                    clk_ref          read pointer and shown record (rec, rec_valid)
wetick_clock_cells  --               behavioural clock gate and clock inverter
==================  ===============  =================================================

Each search step stops the ring for two reference cycles, changes the code,
restarts the ring on a clk_ref edge and counts for 32 cycles. The search
keeps the counts of its last passing and last failing trials, which are
codes c and c + 1, and keeps the code whose count lies nearer 128. The
search ends 86.75 us after reset release (cal bench, every corner, CI run of
commit c6c3a50). At evt the capture takes both
prescaler copies, and the decoded phase selects the copy whose edge lies
farther from the event. The record is built in the ring_clk domain two or
three cycles later, and its coarse count is taken one lower when the
prescaler has wrapped since the event.

Records are written into four words in the ring_clk domain and read in the
clk_ref domain, with Gray pointers and two-flop synchronisers. The read
pointer is synchronised on the coarse clock, so a freed word is seen about
1 us after the read. A wrap record is due four ring_clk edges after the
coarse count wraps, which is the synchroniser delay of an event, so every
event whose hit came before the wrap is written ahead of it. An event due in
the same cycle goes first when it carries coarse 16383, and after the wrap
record otherwise. A record that finds the FIFO full is dropped, and a
lost-records marker is written as soon as a word is free. The evt toggle is
held until cal_done, so no record is written before the search ends, and a
search starts only from reset, which clears both pointers.

The write control is clocked through a latch-based clock gate that opens
only while a record is due or waiting, and the record register and each
FIFO word through gates behind it that open only for their own load. The
shown record has a gate of its own on clk_ref, and the search's clock stops
at cal_done. In the flow these gates are the kit's
sky130_fd_sc_hd__dlclkp_1 cells. Logic test ``logic_fifo`` covers the
order of records, events in each of the last four ring cycles before a wrap
and in the first after it, fourteen wraps (two with the input at rest), a
full FIFO with its marker, events during the search, clearing at a search
start and the handshake under a random rec_ack.

5.5 Logic flow
--------------

The logic is taken through the kit's stock OpenROAD flow on sky130hd by
``make flow`` (flow bench), which runs it in build/flow with the
configuration, SDC and report hook in flow/. The behavioural clock gates
and the coarse clock's buffer are replaced there by the kit's
sky130_fd_sc_hd__dlclkp_1 and sky130_fd_sc_hd__clkbuf_1. Timing is closed
at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty with a
5 % derate, early and late, on cells and nets. The clocks are given in the
next table.

==========  =======  =====================================================
Clock       Period   Source
==========  =======  =====================================================
clk_ref     500 ns   port, 2 MHz reference
ring_clk    50 ns    port; the ring runs at 125 ns
evt         50 ns    port; events are at least 3 us apart
coarse_clk  200 ns   generated, divide by 4, on the buffer after pre[1]
==========  =======  =====================================================

Every crossing keeps a bound (set_max_delay -ignore_clock_latency, with
its hold check false). The Gray pointers, the FIFO words, the frozen count
and the evt toggle with its held fields are bounded to 50 ns. The prescaler
copies taken at evt are bounded to 3 ns, because the decoded phase picks
the copy whose edge lies at least one phase (9 ns) from evt. count_clear
reaches the timer's asynchronous clears within 5 ns (recovery), before the
first ring_clk edge after a restart, and its removal is timed from zero,
since the ring is stopped while it changes. rst_n reaches the ring and evt
domains within 250 ns of its clk_ref edge. check_setup reports no
unconstrained path.

Power is reported with the typical Liberty on the routed netlist with its
extracted parasitics, at ring_clk of 125 ns and clk_ref of 500 ns, with the
activity of a gate-level run of the routed netlist (flow/activity.sv): a
stored code, the ring at 8 MHz and 50 crossings 4 us apart over 200 us,
every record checked. The figures of the flow bench run by ``signoff sim``
on commit fa21dd5 are given in the next table.

=================================  ================
Figure                             Value
=================================  ================
setup slack, slow                  1.64 ns
hold slack, slow                   0.38 ns
setup slack, fast                  2.55 ns
hold slack, fast                   0.14 ns
route violations                   0
cells (taps included)              1,931
cell area                          14,722 um2
power at 8 MHz, tt                 16.6 uW
run time on 2 cores                354 s (554 s of CPU)
=================================  ================

Of the 16.6 uW, 7.6 uW is in the registers, 5.3 uW in the gates and
3.7 uW in the clock trees. Most of it follows the ring: the prescaler, its
falling-edge copy and the evt synchroniser clock seven flops at 8 MHz, and
the gates that decode the prescaler and the coarse count toggle with them.
This is more than the plan's 7 uW for the logic.

5.6 Reconstruction
------------------

The reconstruction is Tcl (recon/). It reads an event list, unwraps each
record's stamp at the wrap records and takes stamp x T/14 as its time, with
T = window_cycles / fref_hz / count from the list's header. Between
crossings it holds the middle of the band that the input entered, 0.375 V +
0.15 V per band above the lowest. The level voltages are parameters of the
reconstruction. A list stops with an error that names the file, the line
and the cause when records are out of time order, when the trailer is
missing or disagrees with the records, when a lost-records marker is
present, or when a crossing is not next to the current band.

Each output sample is the held waveform through the 5 kHz ideal low-pass
under a 6 ms 3-term Blackman-Harris window. The window is a sum of
cosines, so the kernel's integral over every hold interval is an exact sum
of five sine integrals. Si is the project's own: a Maclaurin series to 4,
Chebyshev pieces to 24 and an asymptotic series beyond, within 2e-11 of
the continued fraction. The kernel is flat within 0.001 dB to 4.5 kHz,
6 dB down at 5 kHz and more than 90 dB down from 5.5 kHz. The output (40 kHz by default) starts 3 ms
after the time origin and ends 3 ms before the end stamp.

The SNDR is measured on every output sample. A sine with offset is fitted
at the largest in-band DFT bin, and its frequency is refined by
Gauss-Newton steps. The residual's power in the band is the sum of its DFT
bins up to 5 kHz under a 4-term Blackman-Harris window.
``make recon EVENTS=path`` prints the SNDR and the fitted tone of a list.

The next figure shows the spectrum of the output rebuilt from the model
bench's 24 ms tone at tt, with its seeded comparator offsets (CI run of
commit 895d564, 52.58 dB). The model's search kept code 13 with a count
of 128, so the list's period is 125 ns while the table's ring runs at
7.9926 MHz, and the tone reads that ratio off 2 kHz.

.. figure:: recon_spectrum.png

   Spectrum of the reconstructed 2 kHz tone, model at tt (model bench,
   CI run of commit 895d564).

The own tests reconstruct two generated lists of a full-scale tone 22 mHz
below 2 kHz, over 24 ms with two wraps, stamped in steps of T/14 with T =
125 ns. The tone is detuned because at exactly 2 kHz the stamp errors
repeat every half period and leave nothing in the band. The bound is the
in-band SNDR of the held waveform itself, from exact Fourier integrals over
36 tone periods. The figures are given in the next table.

======================================  ========  ========  ===========  =========
List                                    SNDR      Bound     Tone         Amplitude
======================================  ========  ========  ===========  =========
ideal levels                            94.84 dB  94.39 dB  1999.978 Hz  0.5721 V
level offsets of 4.4 mV sigma, seeded   58.51 dB  58.51 dB  1999.978 Hz  0.5727 V
======================================  ========  ========  ===========  =========

The held waveform of a 0.6 V tone that spans all eight bands has a
fundamental of 0.572 V, so the reconstructed amplitude is 4.6 % below the
input's. That test case is kept as a listed miss (tests/known_misses.txt).

6 Status
========

Every block, bench and part that the specification names is built. The
pending list (signoff/pending) holds one item, the goal on the channel's
power plus the logic's. The specification's total power, with the logic
counted, is not met: 68.9 uW against 60 uW at tt. The analog channel alone
draws 52.24 uW on the extracted core, and the logic 16.6 uW at 8 MHz
(channel and flow benches of the CI run of commit 895d564). The 8.9 uW
over the limit is about the 9 uW of crowbar current left in the core's
read inverters and latch outputs that follow the ring (failure note 5.9).
