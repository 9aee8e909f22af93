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
     - The model reads a frequency table of the codes measured, the start
       edges and a slope-dependent comparator delay, all from block runs of
       the same corner with the channel's step control. The channel loads
       its code, so only the table at that code sets the stamps. A latch's
       input load does not change with hold.
     - Each latch has an input inverter, so its load on the ring does not
       change with hold. The hold sweep of the phases bench prints the
       period shift a hit at every corner. The first cut's review found
       0.14 ns a period on average, more than this row first claimed (V8).
       The model reads the table, the start delays and d0 + k/S a level and
       direction (Wetick real-number model, section 2), and its tests hold
       the ring period to the table within 1e-6 and a hit to d0 + k/S
       within 1 ns. At tt the channel bench runs the block runs beside its
       search (benches/params.tcl: ring runs under d_cosim at nine codes and
       at the loaded code up to 100 us, ramps at 5, 25 and 50 mV/us) and
       prints ``channel.ts_error_ns`` for the locked row model_agreement,
       17.9 ns before CI (run measure2 against run channel_tt, failure note
       6.1).
   * - R3
     - With the FIFO written only at evt, a resting input passes coarse wraps
       unrecorded.
     - high
     - Records are built in the ring_clk domain, and the timer writes a wrap
       record at every wrap.
     - Records are built in the ring_clk domain (logic test
       ``logic_capture``), and logic test ``logic_fifo`` runs through
       fourteen wraps, two of them with the input at rest. The logic bench
       around the model (``logic.failures``) rests 20 ms over two wraps and
       checks the next crossing's unwrapped stamp.
   * - R4
     - Two 16-bit counters at 8 MHz and an under-booked ring take the
       reserve, and a bench with logic that draws nothing hides it.
     - high
     - Only the 2-bit prescaler runs at ring_clk, ring_bias mirrors the DAC
       1:4, and the channel bench loads ring_clk and q1 to q7 with the
       logic's pin and wire capacitance.
     - ``channel.power_uw`` with those loads, and the flow's
       ``flow.power_uw`` (16.6 uW at 8 MHz, tt, flow bench), and the goal
       ``channel_logic_power_uw`` on their sum (at most 60 uW). The sum is
       68.9 uW at tt, and the goal is on the pending list until the core's
       read path is repaired (D1).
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
     - Logic test ``logic_fifo``: a full FIFO keeps four records and writes
       one marker after the two it dropped. The logic bench around the
       model holds rec_ack low over eight crossings and wants one marker
       before the next record. Own test ``recon``: a list cut on a record
       boundary or inside a record, one record removed, two swapped, records
       out of time order, a marker, a crossing that is not next to the
       current band, and a missing or garbled file each stop the
       reconstruction with an error that names the cause.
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
     - The clock gates are in the RTL, and the search's clock stops at
       cal_done. The flow bench's ``flow.power_uw`` gives 16.6 uW at 8 MHz
       from a gate-level run of the routed netlist, 7.6 uW of it in
       registers, most of them the seven flops that run at the ring
       frequency.
   * - S4
     - An event just before a coarse wrap can be written after the wrap
       record, so the reader places it one wrap (8.19 ms) late.
     - medium
     - A wrap record waits until every event captured before the wrap is
       written, and an event and a wrap due together are written event
       first.
     - Logic test ``logic_fifo``: hits in each of the last four ring cycles
       before a wrap and in the first after it, evt 5 to 20 ns after the
       hit, so that it falls on the other side of the wrap edge. The wrap
       record waits four edges, and an event due with it goes first only
       when it carries coarse 16383, because an event hit just after the
       wrap edge can share that cycle. The logic bench around the model
       repeats the cases with the model's event path, and fails when the
       wrap record does not wait (planted fault
       logic_wrap_overtakes_event.patch).

3 Review of the first cut
=========================

The first cut was reviewed on its netlists and waveforms at typical, on its
shortest benches at crossed corners, on the cost of its longest bench and
on ``make channel`` run from a fresh clone. The table below gives each
finding, what was done and the bench, test or run that covers it. Runs
named here are design runs outside CI, and their figures are in the
failure notes and the crossed-corner tables.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Cover
   * - V1
     - The ring period read 0.13 % long at the benches' 1 ns step against a
       converged step, four times the model's ring budget.
     - high
     - Every bench that measures the ring uses the channel bench's step
       control (2 ns largest step since failure note 5.10, reltol 1e-3,
       trtol 7, KLU). At that step the period reads 0.11 % short to 0.71 %
       long against the converged run over the three corners and the
       crossings (crossed ring run of commit 7fdffbf).
     - ring bench: ``ring.period_ns``, ``ring.period_converged_ns`` (0.25 ns,
       reltol 1e-4) and ``ring.period_step_error_pct`` at every corner,
       over 16 cycles from 5 us; own row ``ring_settled`` holds the
       settling left in that window (failure note 5.11).
   * - V2
     - ``make channel`` exited 2 on a row with no figure and printed no event
       list or progress.
     - high
     - scripts/channel.tcl runs the bench in the background, prints the
       simulated time every 5 us, the event list, the counts and the power,
       and exits by the two crossing rows.
     - own test ``job``, and ``make channel`` on a fresh clone of commit
       432647d with an empty home folder: 14 correct, 0 wrong, 29.70 uW,
       exit 0 after about 70 minutes (failure note 4.7).
   * - V3
     - The channel check took any stamp up to 2 us after its crossing and
       read a 60 ps re-crossing as a crossing.
     - high
     - A stamp must lie within 100 ns of the median delay of its comparator
       type and direction, and a crossing that the input undoes within 5 ns
       is dropped with its return.
     - own test ``events``: a 126 ns and a 503 ns slip of one stamp fail, a
       sub-ns re-crossing leaves the reference, a 10 ns re-crossing stays.
       The channel bench prints ``channel.worst_deviation_ns``.
   * - V4
     - comp_n hysteresis fell to 0.888 mV at fs, 1.9 V, 85 C.
     - medium
     - Each side of comp_n sinks 4 nA from the opposite stage-1 output
       through an nfet mirror with over 1 V of room.
     - comp bench at the ten crossed corners (run comp_crossed of commit
       afad46a): 1.193 to 1.823 mV; rows
       ``comp_hysteresis_min`` and ``comp_hysteresis_max`` at every corner.
   * - V5
     - A shim time reversal of 78 ps voided a finished search.
     - medium
     - ngspice rejects a time point after the logic has run up to it. A
       reversal shorter than the bridges' 0.1 ns delay delivers no input
       late and is accepted and printed as ``reversal_ps``. A longer one
       fails the run, and every ring start and cal_done in the logic's log is
       checked against the circuit.
     - own test ``cosim`` with a 78 ps and a longer reversal; cal at
       ss, 1.7 V, 85 C, high R and C (code 11, 8.118 MHz, no reversal). In
       the CI run of commit 24a8d61 the cal bench accepted reversals of
       70 ps at ss and 56 ps at ff.
   * - V6
     - Codes 0 and 31 cleared the calibration window by 2 % at crossed
       corners.
     - high
     - A 25-unit base and a 25-unit reference diode of W 1 um, L 4 um units
       give a code-31/code-0 ratio of 2.14 to 2.42. The drawn core's node
       wiring slowed the ring by about 31 %, so the DAC reference was raised
       from 200 nA to 300 nA (failure note 5.6).
     - ring bench rows ``ring_range_ratio``, ``ring_margin_code0``,
       ``ring_margin_code31`` and ``ring_step`` at every corner on the
       extracted core, and the ring bench at the crossed corners
       (Wetick crossed corners, section 2.2, crossed ring run of commit
       7fdffbf). On the extraction, codes 0 and 31 clear the window by at
       least 17.5 % (ss) and 11.0 % (ff), and the step near 8 MHz is 2.22 %
       to 3.38 % at every crossing.
   * - V7
     - The 14 phases alternate 5.8 and 12.2 ns.
     - medium
     - The latch input and dummy inverters are pfet W 2.3 um and nfet
       W 0.42 um at L 0.19 um, so they trip near where the reads fall
       evenly with little crowbar current, and no transistor was added
       (failure notes 3.2 and 5.9). The hold column runs away from ibn and
       ibp, which carry 169 fF of decoupling each, so the ring no longer
       locks to the sweep's hits (failure note 5.8).
     - phases bench rows ``phase_step_min``, ``phase_step_max`` and the two
       mismatch rows on the extracted core at every corner: 0.797 to 1.242
       of T/14 before CI (runs final_phases_tt450 and final_phases_ssff450,
       failure note 5.9), and 0.797 to 1.242 in the CI runs of commits
       c6c3a50 and d30da66.
   * - V8
     - A hit slowed the ring by 0.14 ns a period, more than R2 claimed.
     - low
     - R2 is corrected, and the model's time origin takes the first two
       ring edges. On the final extracted core a hit shifts the ring by
       0.005 to 0.53 ns on average, depending on corner and sample
       (failure note 5.9).
     - phases bench: ``phases.hit_shift_mean_ns``, ``phases.hit_shift_max_ns``,
       ``phases.first_period_error_ns`` and
       ``phases.second_period_error_ns`` at every corner.
   * - V9
     - The calibrated period moves 0.8 % per 10 mV and 0.14 % per degree.
     - medium
     - Both coefficients are printed and given in the datasheet. Tracking
       after calibration is a later mode.
     - ring bench: ``ring.supply_coeff_pct_10mv`` and
       ``ring.temp_coeff_pct_c`` at every corner.
   * - V10
     - en and d0 to d4 came straight from ideal bridges.
     - low
     - The logic's outputs pass sky130_fd_sc_hd__buf_2 cells at transistor
       level.
     - cal and channel decks.
   * - V11
     - The whole-channel run took 68 minutes a corner.
     - medium
     - The time-base benches take a 2 ns largest step, and the channel
       starts beside the search from the expected code and again only if
       the search finds another (failure note 5.10). .ci/run on a fresh
       clone of commit 895d564 took 73 minutes on 8 cores, with the model's
       block runs beside the channel at tt. There the search, the channel
       and the block runs took 1,161 s, 3,398 s and 5,415 s of CPU side by
       side.
     - channel bench: ``channel.cpu_s``, ``channel.steps``,
       ``channel.search_cpu_s``, ``channel.search_steps`` and
       ``channel.expected_code_used``; CI's time in the README.

4 Review of the parts not yet built
===================================

The plan and the built logic were read once more for the parts still to
come (FIFO, model, reconstruction, flow, CI time), by hand. The table
below gives each finding, what was done and the bench, test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Cover
   * - P1
     - An evt two or three ring cycles before a coarse wrap is built into a
       record after the wrap record, so the reader puts it 8.19 ms late.
     - high
     - A wrap record waits four ring_clk edges, the synchroniser delay of
       an event, and an event due with it goes first when it carries coarse
       16383.
     - Logic test ``logic_fifo`` (hits in each of the last four ring cycles
       before a wrap and in the first after it) and the logic bench around
       the model (hits 1, 2, 3 and 4 ring cycles before a wrap and just
       after), which fails under the planted fault
       logic_wrap_overtakes_event.patch.
   * - P2
     - The ring_clk registers and an ungated FIFO take 10 to 45 uW, and the
       channel bench, whose logic draws nothing, cannot show it.
     - high
     - The record register and each FIFO word are clocked through clock
       gates that open only for a write (sky130_fd_sc_hd__dlclkp in the
       flow), and wetick_cal's clock stops at cal_done.
     - The flow bench prints the logic's power from the flow's power report
       at ring_clk of 125 ns, and a goal holds it with
       ``channel.power_uw`` to 60 uW.
   * - P3
     - A model fault aimed at model_agreement reruns the hour-long channel
       bench after every other check.
     - high
     - The model fault (ladder_segment_length.patch) is aimed at the model
       bench's own row model_taps, and the model bench runs at tt only.
     - The faults check in CI's log: the three faults were caught in 737 s
       at the end of the run of commit 895d564, most of it the model bench's
       rerun at tt. CI's time is in the README.
   * - P4
     - A model that trips at level plus offset and then adds the measured
       delay counts the offset twice.
     - medium
     - The delays are measured from the input crossing its tap and hold the
       offset. The model's offset moves its threshold and is used only by
       the long-tone run for the SNDR row.
     - Own test ``model``: 1 mV of offset at 25 mV/us moves the rising hit
       40 ns later and 1 mV at 10 mV/us the falling hit 100 ns earlier,
       exactly offset / S once, and with no offset the delay law gives the
       hit within 1 ns.
   * - P5
     - Crossings during the search write records whose counters the next
       window clears, and a burst overflows the FIFO.
     - medium
     - No record is written before cal_done, and a search starts only from
       reset, which clears both pointers.
     - Logic test ``logic_fifo`` (events during the search) and the logic
       bench around the model (eleven crossings during the search, one while
       the ring is stopped before its final start, and a reset with records
       waiting).
