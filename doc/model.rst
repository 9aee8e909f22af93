.. ===========================================================================
.. model.rst  real-number model, its parameters and its benches
.. ===========================================================================

==========================
Wetick real-number model
==========================

1 Design
========

The model (model/) replaces every analog block of the channel by its
timing equations and keeps the logic's RTL unchanged. It is written in
SystemVerilog for Icarus Verilog at a time precision of 1 fs, so a 100 us
run holds the ring's period to far better than 1e-6. Its top,
wetick_model, has the channel's logic pins and a real input vin.

Comparator k trips when vin crosses its threshold, the tap voltage plus an
optional offset. Its output, and with it hit, changes after

    d = d0[k][dir] + k_slope[k][dir] / S

where S is the input's slope at the crossing in mV/us. The delay is
measured from the tap crossing in the comparator runs, so it already holds
the comparator's offset, and the offset is never added to it. The offset
moves the threshold only and is used by the long-tone run alone. The
crossing time and slope are interpolated between two samples of vin, and
vin crosses once it lies beyond the threshold, so an input that starts on
a tap crosses it as it leaves. vin is taken as linear between two of its
changes, so a testbench triggers the model's resample event where vin
starts to move after a hold and before a step that follows a hold. A
crossing whose delay would end before the sample that shows it stops the
run. After
a crossing the comparator takes the opposite crossing only once vin has
passed the threshold by half the hysteresis width, so ripple inside the
hysteresis makes no event. The hysteresis shapes no delay.

At hit the encoder gives the level and direction of that crossing, evt
rises evt_ns later and stays high for evt_width_ns, and hit falls with
evt. At hit the latches take the word of the ring's phase, and the word
holds until the next hit.

When ring_en rises at t_en with the DAC at code c, ring_clk rises at
t_en + first[c] and t_en + second[c], and then every T = 1/freq[c]. It is
high for the first half of every period. When ring_en falls the ring stops
with ring_clk low. Phase i begins phase_start[i] of the running period
after a ring_clk rise, taken modulo one period. The stopped ring, and the
ring before its first rise, read phase 13. The words of the 14 phases are
those of the logic's phase decoder, which is tested to map each word back
to its phase.

2 Parameter file
================

The block runs write one parameter file per corner, and the model reads
it at time 0 (plusarg ``+params=FILE``). The first line is
``wetick_model_params 1``. A '#' starts a comment anywhere on a line. The
other lines are given in the next table.

==============================  =========  ====================================================
Line                            Count      Meaning
==============================  =========  ====================================================
corner NAME                     optional   corner of the block runs
tap K V                         7          tap voltage of level K, V
delay K DIR D0 KS               14         delay terms of level K, DIR 1 rising, ns and ns*mV/us
hysteresis K MV                 7          full hysteresis width of level K, mV
evt DELAY WIDTH                 1          hit rise to evt rise, and evt high time, ns
freq C MHZ                      1 to 32    ring frequency at DAC code C
start C FIRST SECOND            1 to 32    ring_en rise to the first and second ring_clk rise, ns
phase I FRACTION                14         start of phase I as a fraction of the period
offset K MV                     optional   threshold offset of level K, mV
==============================  =========  ====================================================

A missing line, a second line for one item, an unknown key, a field that
is not a number and phase starts that do not increase stop the run with a
message. The frequency between two measured codes is linear in frequency,
and a ring start at a code outside the measured range stops the run. A
start at an unmeasured code takes the start of the nearest measured code,
the lower one on a tie, scaled by the ratio of the periods.
tests/cases/model_typical.params is written by hand from the typical
figures of the design documents for the tests and the logic bench.

3 Run driver
============

model/model.tcl compiles the model with the RTL (``model::compile``) and
runs it once (``model::run image folder settings``). The run drives
clk_ref and rst_n with the timing of the transistor benches (clk_ref
rising at 250.5 ns and every reference period after, rst_n released at
1000.5 ns), holds rec_ack at 1 and applies the sine
offset_v + amplitude_v sin(2 pi freq_hz (t - start_ns) + phase_deg), held
at its start value before start_ns. The sine is sampled every 5 ns near a
threshold, and further apart where it cannot reach one. The settings are
given in the next table.

============  =====================================================
Setting       Meaning
============  =====================================================
params        parameter file
stop_ns       end of the run
fref_hz       reference frequency
cal_load      1 to load cal_code in place of the search
cal_code      stored code, 0 to 31
count         ring cycles a window at a loaded code (needed with cal_load)
input         dict of offset_v, amplitude_v, freq_hz, start_ns, phase_deg
offsets       optional dict of level to threshold offset in mV
step_ns       optional sample spacing near a threshold, 5 ns by default
============  =====================================================

The result holds code, count_pass, count_fail, count, cal_done_ns,
first_edge_ns (the first ring_clk rise after the last ring start),
period_ns, the records in the order the reader took them (time and word)
and every hit (time, level and direction). The driver writes events.list
in the run's folder in the event-list format, whose count is that of the
calibrated code. A missing parameter file, a failed compile or run and any
output line it cannot read raise a Tcl error.

4 Logic bench
=============

The logic bench (tests/logic/tb_model.sv, run by benches/logic.tcl) runs
the model with the typical parameters from reset through the search and
about 61 ms of time base, and prints ``failures = N``. Each crossing is a
ramp through one tap at 5, 25, 38 or 50 mV/us, timed from the model's ring
state so that its hit lands at a chosen ring phase. The cases are listed in
the next table.

=========================================  ==============================================
Case                                       Expected
=========================================  ==============================================
11 crossings during the search, the last   no record, nothing shown before cal_done
while the ring is stopped before its
final start
28 crossings, mid-phase and 0.3 ns past    one record each
the start of each of the 14 phases
8 crossings while the reader holds         records lost, one lost-records marker before
rec_ack low                                the next record
hits 1, 2, 3 and 4 ring cycles before a    each record in its own epoch, before the wrap
coarse wrap (the first in phase 13)        record
hit in phase 0 just after a wrap           record after the wrap record
20 ms rest                                 two wrap records, next crossing on time
reset with records waiting, crossings in   no record after the reset
the new search
=========================================  ==============================================

Every record is unwrapped with the wrap records before it and must match
the next open crossing of its level and direction in order. Its stamp
time, counted from the second ring_clk rise after the final start (stamp
28), must lie from one phase step before the crossing's hit time to the
hit time, within 1 ns. A crossing passed over without a marker, a record
without its crossing, a stamp out of order and a wrong count of wrap
records or markers each count one failure. The planted fault
tests/faults/logic_wrap_overtakes_event.patch writes the wrap record
without the synchroniser delay and fails three records.

5 Parameters from block runs
============================

benches/params.tcl makes the parameter file from block runs of the same
corner, through the netlists that signoff gives the bench, and each run
has its own folder and ngspice process. The runs are given in the next
table.

===========================  ==============================================  ==========================
Run                          Set-up                                          Parameters
===========================  ==============================================  ==========================
ring at a code               bias cell and extracted core, logic under        freq, start, phase
                             d_cosim with the code loaded (cal_load), the
                             channel's step control, to 25 us
ring at the loaded code      the same to 100 us, past the last crossing      freq, start, phase
ramp at 5, 25 and 50 mV/us   whole channel with the ring stopped, input       tap, delay, evt
                             through 10 kOhm, the slope held within 20 mV
                             of each level, 10 ns largest step
===========================  ==============================================  ==========================

The ring's period is a line through the rising ring_clk edges from 10 us
after the start, and the second edge is that line's, because the bias
settles for several microseconds after the code change (failure note
6.4). The first edge is measured from the clk_ref edge at which the logic
raised ring_en. Phase i starts where the latch word first shows it, read
from q1 to q7 over the run's last whole period. The delay law of each
level and direction is the line d0 + k/S through the 25 and 50 mV/us
ramps, and the 5 mV/us ramp gives its check, written in the file's
comment (failure note 6.2). evt's delay and width are the medians of the
ramp nearest 30 mV/us. The hysteresis is the design's 1.4 mV, which only
sets re-arming. The own test ``params`` checks each reader on made-up
runs with known answers.

At tt the channel bench makes these runs beside its search, at nine codes
and at the loaded code, runs the model from that code on the channel's
input, and prints ``ts_error_ns``, the worst difference between the
model's and the transistors' stamps (at the transistors' period), for the
locked row model_agreement. It also runs the model's own search on the
table and prints ``model_code`` beside the transistors' code. Before CI
the model matched every stamp within 17.9 ns and searched code 13 with
counts 127 and 131, as the transistors did (run measure2 of commit
c5eb03d against run channel_tt of commit 6d7775a).

The model bench makes the runs at five codes and runs the model's own
search and a 24 ms full-scale 2 kHz tone with comparator offsets drawn
from a fixed seed at the offset bench's sigmas (4.39 mV for the pfet_01v8
pair, 3.18 mV for the nfet_01v8_lvt pair). The reconstruction rebuilds the
tone, and the bench prints ``sndr_db`` for the stretch row sndr. Its own
rows hold the model's calibrated frequency to the calibration window
(model_calibration) and the ladder's taps to within 2 mV of their levels
(model_taps). The planted fault ladder_segment_length.patch lengthens one
ladder segment and fails model_taps. At tt the bench gave 52.82 dB, code
13 at 7.9926 MHz and a tap error below 1 uV (run model_tt of commit
c5eb03d).
