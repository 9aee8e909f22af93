* wetick ring oscillator range, start-up and period coefficients
* ============================================================================
* ring.sp  ring start-up, DAC range, step and period coefficients
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
* The trim source moves the supply for the coefficient runs.
vramp   vramp   0       pwl(0 0 1u {vdd})
vtrim   vdd     vramp   0
vss     vss     0       0
iin     vdd     ibias   {ibias}

xbias   ibias c1 c2 c3 c4 c5 c6 c7 p1 p2 p3 p4 p5 p6 p7 idac vdd vss bias

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
* en and the code bits follow the ramping supply, so the ring starts with
* the supply and no event closes the latches. The code is set by the gains.
een     en      0       vdd     0       1
ed0     d0      0       vdd     0       0
ed1     d1      0       vdd     0       0
ed2     d2      0       vdd     0       0
ed3     d3      0       vdd     0       0
ed4     d4      0       vdd     0       0

* circuit temperature for the coefficient runs
btemp   tsense  0       v = temper
rtemp   tsense  0       1meg

xcore   en d0 d1 d2 d3 d4 idac vss q1 q2 q3 q4 q5 q6 q7 ring_clk vdd vss
+       wetick_core

* logic pin and wire loads
xlq1 q1 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xlq2 q2 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xlq3 q3 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xlq4 q4 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xlq5 q5 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xlq6 q6 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xlq7 q7 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xlqc ring_clk vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

* Same solver settings as the channel bench, whose runs the model table
* must match
.option klu

.save v(ring_clk) v(vdd) v(tsense)

* ----------------------------------------------------------------------------
* Runs and figures
* ----------------------------------------------------------------------------
* Values kept across runs are shell variables, because every run starts a
* new plot and vectors of the last one are out of reach.
.control
set num_threads=1
set target = 8e6
* Short runs measure 16 cycles from settle. The DAC's reference node
* charges for a few us after the ramp (first cycle near 2.4 us at tt), and at
* cold crossings the period still shrank by nearly 4 % between 3.5 and 4.5 us; the
* 2 ns step control also moves single periods by up to 1 % either way, so a
* window of 8 cycles misread the step near 8 MHz (failure note 5.11).
* stop leaves room for 17 rises after settle at 7.5 MHz, below the lower
* code of any pair that brackets 8 MHz.
set settle = 5u
set stop = 7.6u
set cycles = 16
let rise_last = $cycles + 1
set rise_last = "$&rise_last"
let rise_mid = $cycles / 2 + 1
set rise_mid = "$&rise_mid"

* start-up at codes 0 and 31: full-swing cycles 5 to 10 us after the ramp,
* the lesser of the rises through 90 % of vdd and the falls through 10 %
foreach code 0 31
  let bit = 0
  while bit < 5
    let level = floor($code / 2^bit) - 2 * floor($code / 2^(bit + 1))
    alter ed$&bit gain = $&level
    let bit = bit + 1
  end
  tran 1n 11u 0 2n
  let supply = v(vdd)[length(time) - 1]
  let half = supply / 2
  let lo = 0.1 * supply
  let hi = 0.9 * supply
  let n = length(time)
  let before = v(ring_clk)[0, n - 2]
  let after = v(ring_clk)[1, n - 1]
  let window = time[1, n - 1] ge 6e-6
  let highs = (before lt hi) * (after ge hi) * window
  let lows = (before gt lo) * (after le lo) * window
  let count = mean(highs) * (n - 1)
  let count_low = mean(lows) * (n - 1)
  if count_low < count
    let count = count_low
  end
  let count = floor(count + 0.5)
  let last = count - 1
  meas tran t_first when v(ring_clk)=$&half rise=1 td=6u
  meas tran t_last when v(ring_clk)=$&half rise=$&last td=6u
  let freq = (last - 1) / (t_last - t_first)
  set cycles_$code = "$&count"
  set freq_$code = "$&freq"
  let base = v(tsense)[0]
  set temp_base = "$&base"
end
let f0 = $freq_0 / 1e6
let f31 = $freq_31 / 1e6
let ratio = f31 / f0
let margin0 = (7.68 - f0) / 7.68 * 100
let margin31 = (f31 - 8.32) / 8.32 * 100
echo "cycles_code0 = $cycles_0"
echo "cycles_code31 = $cycles_31"
echo "freq_code0_mhz = $&f0"
echo "freq_code31_mhz = $&f31"
echo "range_ratio = $&ratio"
echo "margin_code0_pct = $&margin0"
echo "margin_code31_pct = $&margin31"

* Code nearest 8 MHz: from a first guess on a straight line between the
* ends, step one code at a time until two adjacent codes bracket 8 MHz.
* Each run is short: the window of cycles from settle.
let guess = floor(31 * ($target - $freq_0) / ($freq_31 - $freq_0) + 0.5)
if guess < 1
  let guess = 1
end
if guess > 30
  let guess = 30
end
set code = "$&guess"
set lo = -1
set direction = 0
set runs = 0
while $runs < 8
  let bit = 0
  while bit < 5
    let level = floor($code / 2^bit) - 2 * floor($code / 2^(bit + 1))
    alter ed$&bit gain = $&level
    let bit = bit + 1
  end
  tran 1n $stop 0 2n
  let half = v(vdd)[length(time) - 1] / 2
  meas tran t_first when v(ring_clk)=$&half rise=1 td=$settle
  meas tran t_last when v(ring_clk)=$&half rise=$rise_last td=$settle
  let freq = $cycles / (t_last - t_first)
  let runs = $runs + 1
  set runs = "$&runs"
  let above = freq >= $target
  if $direction = 0
    if above
      set direction = -1
    else
      set direction = 1
    end
  else
    if $direction = 1
      if above
        let lo = $code - 1
        set lo = "$&lo"
        set f_hi = "$&freq"
        set f_lo = "$f_prev"
        break
      end
    else
      if above = 0
        set lo = "$code"
        set f_lo = "$&freq"
        set f_hi = "$f_prev"
        break
      end
    end
  end
  set f_prev = "$&freq"
  let next = $code + $direction
  if next < 0
    break
  end
  if next > 31
    break
  end
  set code = "$&next"
end
if $lo < 0
  echo "ring: no two codes bracket 8 MHz"
  quit 1
end

* step across 8 MHz, in percent of the lower code's frequency
let step = ($f_hi / $f_lo - 1) * 100
set step = "$&step"

if $target - $f_lo < $f_hi - $target
  set near = "$lo"
  set f_near = "$f_lo"
else
  let near = $lo + 1
  set near = "$&near"
  set f_near = "$f_hi"
end
let bit = 0
while bit < 5
  let level = floor($near / 2^bit) - 2 * floor($near / 2^(bit + 1))
  alter ed$&bit gain = $&level
  let bit = bit + 1
end

* supply coefficient: 25 mV either side
foreach trim 0.025 -0.025
  alter vtrim dc = $trim
  tran 1n $stop 0 2n
  let half = v(vdd)[length(time) - 1] / 2
  meas tran t_first when v(ring_clk)=$&half rise=1 td=$settle
  meas tran t_last when v(ring_clk)=$&half rise=$rise_last td=$settle
  let period = (t_last - t_first) / $cycles
  if $trim > 0
    set period_up = "$&period"
  else
    set period_down = "$&period"
  end
end
alter vtrim dc = 0

* temperature coefficient: 5 degrees either side
foreach shift 5 -5
  let moved = $temp_base + $shift
  set moved = "$&moved"
  option temp = $moved
  tran 1n $stop 0 2n
  let now = v(tsense)[0]
  if abs(now - $moved) > 0.01
    echo "ring: the temperature did not move"
    quit 1
  end
  let half = v(vdd)[length(time) - 1] / 2
  meas tran t_first when v(ring_clk)=$&half rise=1 td=$settle
  meas tran t_last when v(ring_clk)=$&half rise=$rise_last td=$settle
  let period = (t_last - t_first) / $cycles
  if $shift > 0
    set period_hot = "$&period"
  else
    set period_cold = "$&period"
  end
end
option temp = $temp_base

* converged step: 0.25 ns and reltol 1e-4
option reltol = 1e-4
tran 0.25n $stop
let half = v(vdd)[length(time) - 1] / 2
meas tran t_first when v(ring_clk)=$&half rise=1 td=$settle
meas tran t_mid when v(ring_clk)=$&half rise=$rise_mid td=$settle
meas tran t_last when v(ring_clk)=$&half rise=$rise_last td=$settle
let period_fine = (t_last - t_first) / $cycles
* settling left in the window: the period of its first half over its
* second half's, positive while the ring still speeds up
let drift = ((t_mid - t_first) / (t_last - t_mid) - 1) * 100

* figures
let period = 1 / $f_near
let error = (period / period_fine - 1) * 100
let supply_coeff = ($period_up - $period_down) / period * 100 / 5
let temp_coeff = ($period_hot - $period_cold) / period * 100 / 10
let near_mhz = $f_near / 1e6
let period_ns = period * 1e9
let period_fine_ns = period_fine * 1e9
echo "code_8mhz = $near"
echo "freq_8mhz_mhz = $&near_mhz"
echo "step_8mhz_pct = $step"
echo "period_ns = $&period_ns"
echo "period_converged_ns = $&period_fine_ns"
echo "period_step_error_pct = $&error"
echo "supply_coeff_pct_10mv = $&supply_coeff"
echo "temp_coeff_pct_c = $&temp_coeff"
echo "settle_drift_pct = $&drift"
.endc

.end
