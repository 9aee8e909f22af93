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
 logic (SystemVerilog): wetick_cal, wetick_timer, wetick_capture
   <-- clk_ref, rst_n, cal_load, ring_clk, q1..q7, level, dir, evt
   --> en, d0..d4 to the core, cal_done, records
```

## 1 Results

RESULTS_TABLE

## 2 Tools

The project needs `signoff`, the sign-off command of this machine image
(`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending), which `make test` prints. The other tools are ngspice
with d_cosim and Icarus Verilog, Icarus Verilog itself, Yosys (read_slang),
xschem, Tcl and GNU make, all with the SKY130A kit under `$PDK_ROOT`.

## 3 Use

Two commands do all the set-up on a fresh machine. Each checks the tools
(installing Debian's packages where one is missing) and builds every netlist
from its schematic into build/.

| Command | What it does |
|---|---|
| `make channel` | runs the whole channel at typical: the code search on the core with the logic under d_cosim, then the channel from that code on one period of a 10 kHz, 1.2 Vpp sine, and prints the event list, the crossing counts and the power |
| `make test` | runs the project's own tests, then `signoff run` whole on each configuration in signoff/, and prints signoff/pending |

`make bench BENCH=comp CORNER=ss` runs one bench at one corner while
designing.

## 4 Tree

The tree is laid out by views.

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics, the sources of the leaf netlists |
| spice/ | core.spice and channel.spice, the levels above the leaves |
| benches/ | ngspice decks and the Tcl of the command benches |
| rtl/ | the calibration, timer and capture logic |
| signoff/ | the sign-off configuration, the copy of the locked limits, the pending list |
| tests/ | own tests, cases/ (inputs written here), faults/ (planted bugs) |
| doc/ | datasheet, design review, failure notes |
| scripts/ | netlisting, tool set-up and the test command |

The leaf schematics were first laid out by small scripts kept outside the
project. They are maintained as the sources, and the netlists under build/
are made from them by make.
