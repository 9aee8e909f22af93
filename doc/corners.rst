.. ===========================================================================
.. corners.rst  block benches at the crossed corners
.. ===========================================================================

=========================
Wetick crossed corners
=========================

1 Corners
=========

CI judges every row at the three corners of the specification. The
supply and temperature ranges (1.7 to 1.9 V, -20 to 85 C), the process
corners and the passives' corners also cross in ways those three do not
cover, so each block's shortest bench is run once at the ten crossings
below, outside CI, by ``make crossed BENCH=...``. The crossings are defined
in benches/crossed.toml, which includes the channel's configuration and
locks nothing.

=================  =======  ======  =====  ============
Corner             Process  Supply  Temp   R and C
=================  =======  ======  =====  ============
tt                 tt       1.8 V   27 C   typical
ss                 ss       1.7 V   -20 C  high
ff                 ff       1.9 V   85 C   low
ff_1v7_hot_low     ff       1.7 V   85 C   low
ss_1v7_hot_high    ss       1.7 V   85 C   high
ss_1v7_cold_low    ss       1.7 V   -20 C  low
ff_1v9_hot_high    ff       1.9 V   85 C   high
sf_1v7_cold        sf       1.7 V   -20 C  typical
fs_1v7_cold        fs       1.7 V   -20 C  typical
sf_1v9_hot         sf       1.9 V   85 C   typical
fs_1v9_hot         fs       1.9 V   85 C   typical
tt_1v7_cold        tt       1.7 V   -20 C  typical
tt_1v9_hot         tt       1.9 V   85 C   typical
=================  =======  ======  =====  ============

2 Results
=========

Each table below is written by scripts/crossed.tcl from one ``make
crossed`` run and names the commit it ran on. Every figure is from the
schematic netlists.

2.1 Event path
--------------

The pulse generators, OR tree and encoder (event bench) meet every own row
at every crossing. The shortest pulse is 28.5 ns at ff, 1.7 V, 85 C, low R
and C, against 25 ns.

.. include:: crossed/event.rst

2.2 Time base
-------------

The ring bench gives the frequency at DAC codes 0 and 31, their margins
beyond the calibration window (7.68 to 8.32 MHz), the code nearest 8 MHz
and its step, the period's error at the benches' time step, the period's
supply and temperature coefficients, and the settling left in the window
where those are read (16 cycles from 5 us, failure note 5.11). The table
below comes from the extracted core (read inverters of failure note 5.9,
2 ns largest step), with bias and the DAC reference from the schematic,
crossed ring run of commit 7fdffbf. The core holds no resistor, so the
passive corners change only the bias block.

Every ring row is met at every crossing. Codes 0 and 31 lie at least
17.5 % below and 11.0 % above the window (ss, and ff at 1.8 V and at
1.9 V, 85 C, high R and C), and the ratio of their frequencies is 2.14 to
2.46. The step at the code nearest 8 MHz is 2.22 % to 3.38 %, the largest
at sf, 1.7 V, -20 C; at tt, 1.7 V, -20 C it is 3.20 %. The earlier run of
commit 5e74c17 read 4.06 % there over 8 cycles from 3.5 us, before the
ring had settled (failure note 5.11). The settling left in the window is
at most 0.008 %. The period at the benches' step reads 0.11 % short to
0.71 % long against the converged run, long at the cold and slow
crossings (failure note 5.10).

.. include:: crossed/ring.rst

2.3 Comparators
---------------

The comp bench was run at the ten crossings after the hysteresis source of
comp_n was given room (failure note 1.8, which gives its table). The
hysteresis lies between 1.193 and 1.823 mV at every crossing, and every
comp row is met.

The crawl bench gives one pulse a crossing at the pulse generators of the
0.75 V and 0.90 V comparators on 38 uV/us ramps at every crossing, 28.3 to
50.5 ns wide against 25 to 60 ns.

.. include:: crossed/crawl.rst

2.4 Calibration
---------------

The cal bench runs the search with the logic under d_cosim on the
extracted core. It ends 86.75 us after reset release at every corner and
crossing, and the calibrated frequency lies between 7.938 MHz (ss, 1.7 V,
85 C, high R and C) and 8.114 MHz (tt, 1.7 V, -20 C), inside the 7.68 to
8.32 MHz of cal_frequency. The shim's time reversals stay under 74 ps.
The uncommitted change that the table's heading names was the ring table
of section 2.2, regenerated in the same work tree.

.. include:: crossed/cal.rst

2.5 Not run at the crossings
----------------------------

The offset bench (30 mismatch samples, taken at typical) was not run at
the crossings.

3 Cases that failed
===================

The review of the first cut found three cases at these crossings, and the
ring run on the extracted core of commit 5e74c17 found a fourth, a misread
of the bench. The table gives each with
what was done.

=====================================  ====================================  ========================================
Case                                   Crossing                              Done
=====================================  ====================================  ========================================
comp_n hysteresis 0.888 mV             fs, 1.9 V, 85 C                       hysteresis source with room (note 1.8)
shim time reversal voided the search   ss, 1.7 V, 85 C, high R and C         reversal bound and checks (note 4.6)
DAC range 2 % beyond the window        ss cold low and ff hot high           wider DAC (note 3.4)
step of 4.06 % at the code near 8 MHz  tt, 1.7 V, -20 C                      16 settled cycles: 3.20 % (note 5.11)
=====================================  ====================================  ========================================
