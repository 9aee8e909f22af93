event.sp  event path testbench
* ============================================================================
* event.sp  pulse generators, OR tree and encoder
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The event path has its own supply source, so its idle current is read
* apart from the bias cell, drivers and latches.

.param spacing = 3u
.param edge    = 1n

vsupply vdd    0 {vdd}
vevent  vdd_ev 0 {vdd}

iref vdd ibias {ibias}
xbias ibias ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_c6 ib_c7
+     ib_p1 ib_p2 ib_p3 ib_p4 ib_p5 ib_p6 ib_p7 ib_dac vdd 0 bias

* comparator and DAC branches sink into the supply
vload_c1  vdd ib_c1  0
vload_c2  vdd ib_c2  0
vload_c3  vdd ib_c3  0
vload_c4  vdd ib_c4  0
vload_c5  vdd ib_c5  0
vload_c6  vdd ib_c6  0
vload_c7  vdd ib_c7  0

* ----------------------------------------------------------------------------
* Level outputs, one sine period as 14 crossings
* ----------------------------------------------------------------------------
* Level k rises at k x spacing and falls at (15 - k) x spacing. Each source
* drives c_k through two kit inverters, as the comparator's output would.

.subckt driver in out vdd vss
xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 mid in  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

vin1 in1 0 pwl(0 0 {1*spacing} 0 {1*spacing+edge} {vdd} {14*spacing} {vdd} {14*spacing+edge} 0)
vin2 in2 0 pwl(0 0 {2*spacing} 0 {2*spacing+edge} {vdd} {13*spacing} {vdd} {13*spacing+edge} 0)
vin3 in3 0 pwl(0 0 {3*spacing} 0 {3*spacing+edge} {vdd} {12*spacing} {vdd} {12*spacing+edge} 0)
vin4 in4 0 pwl(0 0 {4*spacing} 0 {4*spacing+edge} {vdd} {11*spacing} {vdd} {11*spacing+edge} 0)
vin5 in5 0 pwl(0 0 {5*spacing} 0 {5*spacing+edge} {vdd} {10*spacing} {vdd} {10*spacing+edge} 0)
vin6 in6 0 pwl(0 0 {6*spacing} 0 {6*spacing+edge} {vdd} {9*spacing}  {vdd} {9*spacing+edge}  0)
vin7 in7 0 pwl(0 0 {7*spacing} 0 {7*spacing+edge} {vdd} {8*spacing}  {vdd} {8*spacing+edge}  0)

xdrv1 in1 c1 vdd 0 driver
xdrv2 in2 c2 vdd 0 driver
xdrv3 in3 c3 vdd 0 driver
xdrv4 in4 c4 vdd 0 driver
xdrv5 in5 c5 vdd 0 driver
xdrv6 in6 c6 vdd 0 driver
xdrv7 in7 c7 vdd 0 driver

* ----------------------------------------------------------------------------
* Event path
* ----------------------------------------------------------------------------

xpulse1 c1 ib_p1 p1 vdd_ev 0 pulse_gen
xpulse2 c2 ib_p2 p2 vdd_ev 0 pulse_gen
xpulse3 c3 ib_p3 p3 vdd_ev 0 pulse_gen
xpulse4 c4 ib_p4 p4 vdd_ev 0 pulse_gen
xpulse5 c5 ib_p5 p5 vdd_ev 0 pulse_gen
xpulse6 c6 ib_p6 p6 vdd_ev 0 pulse_gen
xpulse7 c7 ib_p7 p7 vdd_ev 0 pulse_gen

xor   p1 p2 p3 p4 p5 p6 p7 hit vdd_ev 0 or_tree
xenc  p1 p2 p3 p4 p5 p6 p7 c1 c2 c3 c4 c5 c6 c7 hit
+     level0 level1 level2 dir evt vdd_ev 0 encoder

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* hit drives the drawn core's hold net (the seven phase latches and their
* wiring) and about 30 fF of wire to it. The ring stays stopped. Each logic
* input is taken as 5 fF of pin and 5 fF of wire.

xcore 0 0 0 0 0 0 ib_dac hit q1 q2 q3 q4 q5 q6 q7 ring_clk vdd 0 wetick_core

xwire_hit    hit    0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
xwire_level0 level0 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xwire_level1 level1 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xwire_level2 level2 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xwire_dir    dir    0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xwire_evt    evt    0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1

* Gear with a tight reltol is used because trapezoidal steps of about 1 ns
* were seen to flip the encoder's hold latches while evt was still high.
option method=gear reltol=1e-4 trtol=2
save v(vdd) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(hit) v(evt)
+    v(level0) v(level1) v(level2) v(dir) i(vevent)
tran 10n 45u

let half = mean(v(vdd)) / 2

* idle current, before the first crossing
meas tran idle_avg avg i(vevent) from=1u to=2.9u
let static_na = -idle_avg * 1e9

* pulse width, both edges of every level
let width_min = 1
let width_max = 0
foreach k 1 2 3 4 5 6 7
  foreach n 1 2
    meas tran width_run trig v(p$k) val=$&half rise=$n targ v(p$k) val=$&half fall=$n
    let width_min = min(width_min, width_run)
    let width_max = max(width_max, width_run)
  end
end

* pulses on hit and evt, glitches included
let hit_high = v(hit) gt half
let evt_high = v(evt) gt half
let last = length(hit_high) - 1
let hit_count = mean(abs(hit_high[1,last] - hit_high[0,last-1])) * last / 2
let evt_count = mean(abs(evt_high[1,last] - evt_high[0,last-1])) * last / 2

* evt delay, setup and code at evt rise and fall
let delay_min = 1
let delay_max = 0
let setup_min = 1
let hit_max = 0
let wrong = 0
let lost = 0
let i = 1
while i <= 14
  if i <= 7
    let level = i
    let direction = 1
  else
    let level = 15 - i
    let direction = 0
  end
  let bit0 = level - 2 * floor(level / 2)
  let bit1 = floor(level / 2) - 2 * floor(level / 4)
  let bit2 = floor(level / 4)

  if i <= 7
    meas tran hit_run trig v(p$&level) val=$&half rise=1 targ v(hit) val=$&half rise=$&i
  else
    meas tran hit_run trig v(p$&level) val=$&half rise=2 targ v(hit) val=$&half rise=$&i
  end
  let hit_max = max(hit_max, hit_run)
  meas tran delay_run trig v(hit) val=$&half rise=$&i targ v(evt) val=$&half rise=$&i
  meas tran strobe_run when v(evt)=$&half rise=$&i
  let delay_min = min(delay_min, delay_run)
  let delay_max = max(delay_max, delay_run)

  let error = abs(v(level0) / (2 * half) - bit0) + abs(v(level1) / (2 * half) - bit1)
  let error = error + abs(v(level2) / (2 * half) - bit2) + abs(v(dir) / (2 * half) - direction)
  let window = strobe_run - 1u
  meas tran error_run find error at=$&strobe_run
  if error_run > 0.5
    let wrong = wrong + 1
  else
    meas tran valid_run when error=0.5 cross=last from=$&window to=$&strobe_run
    let setup_min = min(setup_min, strobe_run - valid_run)
  end

  meas tran release_run when v(evt)=$&half fall=$&i
  meas tran error_run find error at=$&release_run
  if error_run > 0.5
    let lost = lost + 1
  end
  let i = i + 1
end

let width_min_ns = width_min * 1e9
let width_max_ns = width_max * 1e9
let delay_min_ns = delay_min * 1e9
let delay_max_ns = delay_max * 1e9
let setup_min_ns = setup_min * 1e9
let hit_max_ns = hit_max * 1e9
echo "pulse_width_min_ns = $&width_min_ns"
echo "pulse_width_max_ns = $&width_max_ns"
echo "evt_delay_min_ns = $&delay_min_ns"
echo "evt_delay_max_ns = $&delay_max_ns"
echo "setup_min_ns = $&setup_min_ns"
echo "hit_delay_max_ns = $&hit_max_ns"
echo "wrong_codes = $&wrong"
echo "hold_errors = $&lost"
echo "hit_pulses = $&hit_count"
echo "evt_pulses = $&evt_count"
echo "static_current_na = $&static_na"
.endc

.end
