<!-- ======================================================================= -->
<!-- README.md  wetick level-crossing ADC channel                             -->
<!-- ======================================================================= -->

# Wetick

Wetick is a level-crossing ADC channel for SKY130. Seven continuous-time
comparators watch the input against seven ladder levels from 0.45 V to
1.35 V. Each crossing fires a short pulse, which freezes a 7-stage
current-starved ring oscillator in seven latches and gives the fine time to
1/14 of a ring period. A prescaler and a coarse counter clocked by the ring
give the rest of the time stamp. Every crossing leaves one record with its
level, its direction and its time stamp, so a resting input costs little
more than the bias and the ring. At reset the logic searches the ring's
5-bit DAC for 8 MHz against a 2 MHz reference.

```
 vin (10 kOhm source)
   |
   +--> comp_p x3 (l1..l3) --+                     c1..c7
   +--> comp_n x4 (l4..l7) --+--> pulse_gen x7 --> p1..p7 --+--> or_tree --> hit
   |                                                         +--> encoder --> level, dir, evt
 ladder (res_high_po, vref_lo 0.3 V to vref_hi 1.5 V) --> l1..l7
 bias (1 uA in) --> comparators, pulse generators, ring DAC
                                                              hit
 core: ring_dac --> ring_bias --> ring (7 stages) --> r1..r7 --> phase_latch x7 --> q1..q7
                                               \--> ring_clk
 logic (SystemVerilog): wetick_cal, wetick_timer, wetick_capture, wetick_fifo
   <-- clk_ref, rst_n, cal_load, ring_clk, q1..q7, level, dir, evt, rec_ack
   --> en, d0..d4 to the core, cal_done, rec, rec_valid
```

## 1 Results

The table below gives every row of the specification with its figure at
each corner. The time-base core (ring, DAC, phase latches and ring_bias)
is drawn, and the ring, dac, phases, cal, channel and model benches
simulate its extraction (capacitance only). The comparators, pulse
generators, OR tree, encoder, ladder and bias are schematic netlists in
every bench, the channel's included. The last columns say which bench and
which view. All figures come from one whole `signoff run
signoff/wetick.toml`, made by .ci/run on a fresh clone of commit 895d564 on
2026-12-21; its report is build/signoff/wetick/report.json of that run.

| Row | Limit | tt | ss | ff | Bench | View |
|---|---|---|---|---|---|---|
| channel crossings correct | at least 14 | 14 | 14 | 14 | channel | transistors, extracted core |
| channel crossings wrong | at most 0 | 0 | 0 | 0 | channel | transistors, extracted core |
| calibrated code | | 13 | 7 | 24 | cal | extracted core |
| calibrated frequency | 7.68 to 8.32 MHz | 7.992 | 8.055 | 7.975 | cal | extracted core |
| search done after reset release | at most 100 us | 86.75 | 86.75 | 86.75 | cal | extracted core |
| ring cycles at code 0, 5 to 10 us after the supply ramp | at least 10 | 25 | 31 | 19 | ring | extracted core |
| ring cycles at code 31 | at least 10 | 61 | 68 | 46 | ring | extracted core |
| comparator delay spread, pfet_01v8 pair | at most 1 us | 0.531 | 0.380 | 0.602 | comp | schematic |
| comparator delay spread, nfet_01v8_lvt pair | at most 1 us | 0.298 | 0.101 | 0.400 | comp | schematic |
| offset sigma, pfet_01v8 pair (30 samples) | at most 10 mV | 4.39 | | | offset | schematic |
| offset sigma, nfet_01v8_lvt pair (30 samples) | at most 10 mV | 3.18 | | | offset | schematic |
| power of the analog channel (all supplies, ladder and bias input; logic not counted) | at most 60 uW at tt | 52.24 | 34.87 | 109.84 | channel | transistors, extracted core |
| model time stamps against transistors | at most 100 ns | 8.9 | | | channel | model against transistors |
| SNDR, 2 kHz tone, 5 kHz band (stretch) | at least 35 dB | 52.58 | | | model | model |
| logic bench failures | at most 0 | 0 | | | logic | RTL and model |
| logic outputs unknown after reset | at most 0 | 0 | | | logic | RTL |
| setup slack, slow Liberty, 5 % derate | at least 0 ns | 1.64 | | | flow | routed logic |
| hold slack, slow Liberty, 5 % derate | at least 0 ns | 0.38 | | | flow | routed logic |
| setup slack, fast Liberty, 5 % derate | at least 0 ns | 2.55 | | | flow | routed logic |
| hold slack, fast Liberty, 5 % derate | at least 0 ns | 0.14 | | | flow | routed logic |
| detailed-route violations | at most 0 | 0 | | | flow | routed logic |

The channel bench also prints its run statistics and the worst distance of
a stamp from the median delay of its comparator type and direction (45.8,
32.8 and 51.5 ns at tt, ss and ff). The channel ran beside the search from
the expected code, which the search confirmed at every corner. At tt the
search took 1,161 s of CPU time for 60,804 time points, the channel run
3,398 s for 68,901 time points, and the model's block runs beside them
5,415 s. The model searched code 13 on its own table, as the transistors
did, and its 14 stamps lie within one phase step (8.9 ns) of the
transistors'. The model bench gave code 13 at 7.9926 MHz on its five-code
table. The channel's records at tt are drawn in doc/channel_tt.png, which
scripts/plot_channel.tcl made from the events.txt of a channel run at tt
(run channel_tt2 of commit 93dc1ee, signoff sim, the same 14 stamps).

The project's own rows hold the plan's budgets that the specification
leaves to the design. Their figures are given in the next table, from the
same run.

| Own row | Limit | tt | ss | ff | View |
|---|---|---|---|---|---|
| stage-2 swing past the inverter trip point (R1) | at least 0.1 V | 0.749 | 0.666 | 0.712 | schematic |
| tail drain-source voltage at 0.75 V (R9) | at least 100 mV | 501 | 235 | 793 | schematic |
| least hysteresis | at least 1 mV | 1.242 | 1.263 | 1.236 | schematic |
| largest hysteresis | at most 2 mV | 1.550 | 1.492 | 1.606 | schematic |
| extra edges on 38 uV/us ramps | at most 0 | 0 | 0 | 0 | schematic |
| extra or missing pulses on 38 uV/us ramps | at most 0 | 0 | 0 | 0 | schematic |
| pulse width on 38 uV/us ramps | 25 to 60 ns | 36.5 to 42.3 | 48.3 to 50.5 | 30.0 to 37.4 | schematic |
| comparator rms noise, estimate from .noise | at most 166.6 uV | 121.5 | 125.8 | 115.7 | schematic |
| pulse width, event bench | 25 to 60 ns | 37.4 to 41.7 | 48.4 to 51.3 | 31.2 to 36.1 | schematic |
| hit to evt | 5 to 20 ns | 10.3 | 15.6 | 7.1 | schematic |
| level and dir valid before evt | at least 3 ns | 10.3 | 15.5 | 7.1 | schematic |
| wrong codes at evt, of 14 | at most 0 | 0 | 0 | 0 | schematic |
| ring code-31/code-0 ratio | at least 2.1 | 2.42 | 2.15 | 2.39 | extracted core |
| code 0 below 7.68 MHz | at least 5 % | 34.4 | 17.5 | 49.8 | extracted core |
| code 31 above 8.32 MHz | at least 5 % | 46.4 | 63.4 | 11.0 | extracted core |
| step at the code nearest 8 MHz | at most 4 % | 2.85 | 3.06 | 2.35 | extracted core |
| settling left in the ring bench's 16-cycle window | -0.2 to 0.2 % | 0.002 | 0.003 | 0.002 | extracted core |
| DAC carry steps, 3 mismatch samples at tt | 0 to 6 % | 1.75 to 5.49 | | | extracted core |
| phase steps, of T/14 | 0.75 to 1.25 | 0.898 to 1.159 | 0.855 to 1.133 | 0.876 to 1.173 | extracted core |
| phase steps, 3 mismatch samples at tt | 0.75 to 1.25 | 0.797 to 1.242 | | | extracted core |
| model's calibrated frequency on its table | 7.68 to 8.32 MHz | 7.993 | | | model |
| largest ladder tap error | at most 2 mV | 0.000 | | | schematic |
| logic power at 8 MHz (stretch, carries the goal) | | 16.64 | | | routed logic |
| goal: channel power plus logic power | at most 60 uW | 68.88 | | | |

The phases bench also prints the mean shift of the ring a hit (0.074,
0.533 and 0.006 ns at tt, ss and ff, 0.30 to 0.41 ns in the samples). The
ring bench also prints the period at the channel's time step against a
converged step (0.11 % short at tt, 0.60 % and 0.21 % long at ss and ff)
and the period's supply and temperature coefficients (1.00 % per 10 mV and
0.18 % per degree at tt). The crossed corners, outside CI, are in
Wetick crossed corners, section 2; every ring row is met at every
crossing there (crossed ring run of commit 7fdffbf).

Everything not met is on the pending list (signoff/pending), which now
holds one item: the goal on the channel's power plus the logic's. The
whole `signoff run` is the check of record; it prints SIGNOFF OPEN while
that list has rows. In the run above it ended in SIGNOFF OPEN: every
locked row and every own row was met. The specification's total power,
with the logic counted, is 68.88 uW at tt against 60 uW and is not met
(the goal on the pending list). The channel's share comes down with the
repair of the core's read path (design review D1). The three planted
faults (comp, ladder, logic) were caught, `signoff run signoff/core.toml`
gave SIGNOFF PASS with its layout fault caught, and the own tests gave 18
passed, 0 failed (one listed miss, the reconstruction's amplitude against
the input's 0.6 V, because the held staircase's fundamental is 0.572 V).
.ci/run exited with status 0 after 73 minutes (4,399 s) on 8 cores.

## 2 Tools

The project needs `signoff`, the sign-off command of this machine image
(`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending), which `make test` prints. The other tools are ngspice
with d_cosim and Icarus Verilog, Icarus Verilog itself, Yosys (read_slang),
xschem, Magic (the core's layout script), Python with the klayout module
(the layout picture), Tcl and GNU make, all with the SKY130A kit under
`$PDK_ROOT`. The datasheet's plots need gnuplot with its cairo terminals
(Debian's gnuplot-nox), which CI does not install.

## 3 Use

Two commands do all the set-up on a fresh machine. Each checks the tools
(installing Debian's packages where one is missing) and builds every netlist
from its schematic into build/.

| Command | What it does |
|---|---|
| `make channel` | runs the whole channel at typical: the code search on the core with the logic under d_cosim, then the channel from that code on one period of a 10 kHz, 1.2 Vpp sine. It prints the simulated time every 5 us while it runs, then the event list, the crossing counts and the power, and exits by the two crossing rows alone |
| `make test` | starts `signoff run` whole on each configuration in signoff/ (the channel's and the drawn core's), runs the project's own tests beside them, prints each run's report and signoff/pending |

`make recon EVENTS=path` rebuilds the uniform output of an event list and
prints its SNDR in the 5 kHz band with the fitted tone.

`make plots PLOT_DIRS="tt=path ss=path ff=path"` draws the datasheet's
curves from the model's block runs, one folder a corner (the model bench's
folder, or a folder of block runs beside its model.params): comparator
delay against slope (doc/comp_delay.png), ring frequency against code
(doc/ring_code.png) and the 14 phase steps (doc/phase_steps.png). It also
draws the spectrum of the reconstructed tone (doc/recon_spectrum.png) from
PLOT_EVENTS, by default the list that `make model-tone MODEL_PARAMS=path`
writes from a parameter file with the model bench's tone and offsets.

`make flow` takes the logic through the kit's stock OpenROAD flow in
build/flow and prints its slack at slow and fast Liberty, its route
violations and its power at 8 MHz. `make bench BENCH=comp CORNER=ss` runs
one bench at one corner while designing. `make crossed BENCH=ring JOBS=4` runs one bench at the three
corners and at the ten crossed corners of benches/crossed.toml (process
against supply and temperature, passives against transistors) and writes its
table to doc/crossed/. `make mismatch SAMPLES=20` runs the DAC carry and
phase benches with more mismatch samples than CI takes. These design runs
are not part of CI.

## 4 Tree

The tree is laid out by views.

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics, the sources of the leaf netlists |
| spice/ | core.spice and channel.spice, the levels above the leaves |
| layout/ | core.tcl, the Magic script that draws the core (`make layout`) |
| benches/ | ngspice decks, the Tcl of the command benches, and the crossed-corner configuration |
| rtl/ | the calibration, timer, capture and record FIFO logic |
| recon/ | the reconstruction filter, its event list reader and the SNDR measurement |
| flow/ | the OpenROAD flow's script, configuration, SDC, report hook and power run |
| signoff/ | the sign-off configuration, the copy of the locked limits, the pending list |
| model/ | the real-number model around the logic and its run driver (Wetick real-number model) |
| tests/ | own tests, cases/ (inputs written here), faults/ (planted bugs) |
| doc/ | datasheet, design review, failure notes, crossed-corner tables |
| scripts/ | netlisting, tool set-up, the test command, make channel, make crossed and the layout picture |

The leaf schematics were first laid out by small scripts kept outside the
project. They are maintained as the sources, and the netlists under build/
are made from them by make.
