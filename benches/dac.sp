* wetick ring DAC steps at its carries
* ============================================================================
* dac.sp  ring frequency steps at the DAC carries
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vss     vss     0       0
iin     vdd     ibias   {ibias}

xbias   ibias c1 c2 c3 c4 c5 c6 c7 p1 p2 p3 p4 p5 p6 p7 idac vdd vss bias

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------
* One 3 us slot a code (0 1 2 3 4 7 8 15 16). The ring is stopped for the
* last 100 ns of a slot and the code changes while it is, as in the search.
vd0 d0 0 pwl(0u 0 3.15u 0 3.151u {vdd} 6.15u {vdd} 6.151u 0 9.15u 0 9.151u
+ {vdd} 12.15u {vdd} 12.151u 0 15.15u 0 15.151u {vdd} 18.15u {vdd} 18.151u 0
+ 21.15u 0 21.151u {vdd} 24.15u {vdd} 24.151u 0)
vd1 d1 0 pwl(0u 0 6.15u 0 6.151u {vdd} 12.15u {vdd} 12.151u 0 15.15u 0
+ 15.151u {vdd} 18.15u {vdd} 18.151u 0 21.15u 0 21.151u {vdd} 24.15u {vdd}
+ 24.151u 0)
vd2 d2 0 pwl(0u 0 12.15u 0 12.151u {vdd} 18.15u {vdd} 18.151u 0 21.15u 0
+ 21.151u {vdd} 24.15u {vdd} 24.151u 0)
vd3 d3 0 pwl(0u 0 18.15u 0 18.151u {vdd} 24.15u {vdd} 24.151u 0)
vd4 d4 0 pwl(0u 0 24.15u 0 24.151u {vdd})
ven en_source 0 pwl(0 0 0.2u 0 0.201u {vdd} 3.1u {vdd} 3.101u 0 3.2u 0
+ 3.201u {vdd} 6.1u {vdd} 6.101u 0 6.2u 0 6.201u {vdd} 9.1u {vdd} 9.101u 0
+ 9.2u 0 9.201u {vdd} 12.1u {vdd} 12.101u 0 12.2u 0 12.201u {vdd} 15.1u {vdd}
+ 15.101u 0 15.2u 0 15.201u {vdd} 18.1u {vdd} 18.101u 0 18.2u 0 18.201u {vdd}
+ 21.1u {vdd} 21.101u 0 21.2u 0 21.201u {vdd} 24.1u {vdd} 24.101u 0 24.2u 0
+ 24.201u {vdd})
ren en_source en 1k

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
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

* Same solver settings as the channel bench
.option klu

.save v(ring_clk) v(vdd)

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
* Each code's frequency is taken over the whole cycles from 1.4 us into its
* slot to 50 ns before the ring stops. The DAC needs about a microsecond to
* settle after the 15-16 carry: from 0.3 us that step read -1.2 % at tt
* against +2.6 % in steady runs. A fixed count of cycles is not used,
* because below 5 MHz it ran past the stop and read the slot's code low.
* A step is the rise in frequency from the lower code of a carry, in
* percent; a negative step is a carry that is not monotonic.
.control
set num_threads=1
tran 1n 27.2u 0 2n
let half = v(vdd)[0] / 2
let n = length(time)
let before = v(ring_clk)[0, n - 2]
let after = v(ring_clk)[1, n - 1]
let time_before = time[0, n - 2]
let time_after = time[1, n - 1]
let slot = 0
foreach code 0 1 2 3 4 7 8 15 16
  let from = 0.2u + slot * 3u + 1.4u
  let to = from + 1.45u
  let rises = (before lt half) * (after ge half) * (time_before ge from) * (time_after le to)
  let count = floor(mean(rises) * (n - 1) + 0.5)
  meas tran t_first when v(ring_clk)=$&half rise=1 td=$&from
  meas tran t_last when v(ring_clk)=$&half rise=$&count td=$&from
  let freq_$code = (count - 1) / (t_last - t_first)
  let slot = slot + 1
end

let step_0 = (freq_1 / freq_0 - 1) * 100
let step_1 = (freq_2 / freq_1 - 1) * 100
let step_3 = (freq_4 / freq_3 - 1) * 100
let step_7 = (freq_8 / freq_7 - 1) * 100
let step_15 = (freq_16 / freq_15 - 1) * 100
let step_min = step_0
let step_max = step_0
foreach carry 1 3 7 15
  let step = step_$carry
  if step < step_min
    let step_min = step
  end
  if step > step_max
    let step_max = step
  end
end
let f0 = freq_0 / 1e6
let f16 = freq_16 / 1e6
echo "freq_code0_mhz = $&f0"
echo "freq_code16_mhz = $&f16"
echo "step_0_1_pct = $&step_0"
echo "step_1_2_pct = $&step_1"
echo "step_3_4_pct = $&step_3"
echo "step_7_8_pct = $&step_7"
echo "step_15_16_pct = $&step_15"
echo "carry_step_min_pct = $&step_min"
echo "carry_step_max_pct = $&step_max"
.endc

.end
