.. ===========================================================================
.. design_review.rst  faults found in the plan and where each is covered
.. ===========================================================================

=====================
Wetick design review
=====================

1 Plan review
=============

The plan was reviewed before any circuit was drawn. Each fault was worked
through on a concrete case and fixed in the plan, with no limit eased. The
table below gives each fault with its failing case, its severity, its fix
and the bench or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - A mirror-loaded stage 2 cannot pull its output past its own tail, so at
       ff (1.9 V, 85 C) c4 to c7 never toggle.
     - high
     - Stage 2 is a current-mirror OTA that swings to within 0.2 V of both
       rails, and the inverter trips at least 100 mV inside that swing.
     - comp bench: stage-2 minimum and maximum and the trip point of each
       instance, and their worst margin ``comp.s2_margin_v``, at every corner.
   * - R2
     - A linear ring model and one delay a level put model time stamps
       hundreds of ns off after 88 us.
     - high
     - The model reads a 32-code frequency table, the start delay and a
       slope-dependent comparator delay. A latch's input load does not change
       with hold.
     - Each latch has an input inverter, and the ring period moved by 0.1 ns
       or less with 40 ns hold pulses present (design runs of the core at
       tt, ss and ff, kept outside the project). The model and
       ``channel.ts_error_ns`` are not built yet and are on the pending
       list.
   * - R3
     - With the FIFO written only at evt, a resting input passes coarse wraps
       unrecorded.
     - high
     - Records are built in the ring_clk domain, and the timer writes a wrap
       record at every wrap.
     - Records are built in the ring_clk domain (logic test
       ``logic_capture``). The FIFO and the wrap record are not built yet and
       are on the pending list.
   * - R4
     - Two 16-bit counters at 8 MHz and an under-booked ring take the
       reserve, and a bench with logic that draws nothing hides it.
     - high
     - Only the 2-bit prescaler runs at ring_clk, ring_bias mirrors the DAC
       1:4, and the channel bench loads ring_clk and q1 to q7 with the
       logic's pin and wire capacitance.
     - ``channel.power_uw`` with those loads. The flow's logic power and the
       goal on the sum are not built yet and are on the pending list.
   * - R5
     - At 2 um2 a device the comparator's offset sigma reaches 9.4 to
       10.6 mV against 10 mV.
     - medium
     - Input pairs of 4 um2 or more, comp_n loads of 16 um2 or more and
       stage-2 devices of 8 um2 or more.
     - offset bench, 30 fixed-seed samples at typical.
   * - R6
     - The first DAC range misses 8 MHz at the slow end, and keeping the
       largest code below 128 can land 15 kHz inside the limit.
     - medium
     - A range of 5.9 to 11.4 MHz at typical, and the search keeps both
       counts of codes c and c + 1 and picks the one nearer 128.
     - cal bench (code, both counts, frequency) and logic test ``logic_cal``
       with the nearer code below and, in the other order, above.
   * - R7
     - A truncated event list cannot be told from a resting input.
     - medium
     - A lost-records marker and a trailer with the record count, end time
       and marker count, checked by the reconstruction.
     - Not built yet (FIFO and reconstruction), on the pending list.
   * - R8
     - Search and sine in one whole-channel run take 20 to 45 minutes a
       corner.
     - medium
     - The channel bench runs the search on the core and then the whole
       channel from that code, and records its CPU time and steps.
     - channel bench prints ``cpu_s``, ``steps``, ``search_cpu_s`` and
       ``search_steps`` at every corner.
   * - R9
     - At ss the pfet_01v8 pair at 0.75 V leaves no room for its tail.
     - high
     - The pair was built as a pfet_01v8 pair deep in weak inversion (W 40 um,
       L 0.2 um) whose n-well is tied to its tail, the pair's common source.
       The pair then has no body effect, and forward body bias was not
       needed.
     - Own row ``comp_tail_room`` (at least 100 mV): the comp bench's
       ``comp.tail_vds_c3_mv`` is 501, 235 and 793 mV at tt, ss and ff, and
       at least 207 mV (sf, 1.7 V, -20 C) at the ten crossed corners of
       section 3.

2 Second review
===============

A second reading of the plan found the four cases below. Each was run on
the shortest bench that shows it, and the table gives what was found and
what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - Stage 1's cross-coupled pair has a ratio below 1 and gives no
       hysteresis, so a resting or very slow input chatters. On a 38 uV/us
       ramp the pfet comparators with their hysteresis reversed gave 128
       extra output edges in all (comp bench at tt with the planted fault).
     - high
     - Each comparator steers a few nA from its output into one side of
       stage 1 for 1 to 2 mV of hysteresis, with one current source a side.
       On such ramps the output edge was still slow and the pulse came out
       10 ns wide, so a Schmitt trigger and a driver now follow the first
       output inverter.
     - comp bench rows ``comp_hysteresis_min`` (1 mV), ``comp_hysteresis_max``
       (2 mV) and ``comp_slow_ramp`` (no extra edge on 38 uV/us ramps), the
       crawl bench rows ``comp_slow_pulses``, ``comp_slow_pulse_min`` and
       ``comp_slow_pulse_max`` (one pulse of 25 to 60 ns a crossing) at every
       corner, and the planted fault that reverses the feedback.
   * - S2
     - The coarse count is read when the record is built, about three ring
       cycles after the event, so an event late in a prescaler cycle is
       stamped one coarse step (56 units, 500 ns) late.
     - high
     - The record takes the current coarse count less one when the current
       prescaler value is below the event's.
     - logic test ``logic_capture``: an event swept over four ring periods in
       steps of 0.7 phase, every stamp exact and rising, all four prescaler
       values met. It fails 42 of 80 stamps without the correction.
   * - S3
     - A FIFO written in the ring_clk domain takes about 31 uW of clock power
       alone at 8 MHz, and the channel bench, whose logic draws nothing,
       cannot show it.
     - high
     - The FIFO and record registers are clocked through gates that open only
       for a write, and the logic's power is budgeted by flop count and
       clock rate.
     - Not built yet. The FIFO is on the pending list with this rule.
   * - S4
     - An event just before a coarse wrap can be written after the wrap
       record, so the reader places it one wrap (8.19 ms) late.
     - medium
     - A wrap record waits until every event captured before the wrap is
       written, and an event and a wrap due together are written event
       first.
     - Not built yet. The FIFO and wrap record are on the pending list with
       this rule and its test (events in each of the last four ring cycles
       before a wrap).
