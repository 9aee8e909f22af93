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
* One 4.5 us slot a code (0 1 2 3 4 7 8 15 16). The ring is stopped for the
* last 100 ns of a slot and the code changes while it is, as in the search.
* The starve bias nets carry the DAC current into a few hundred fF and take
* a few hundred ns to settle, so each code is measured 2 us into its slot.
vd0 d0 0 pwl(0u 0 4.65u 0 4.651u {vdd} 9.15u {vdd} 9.151u 0 13.65u 0
+ 13.651u {vdd} 18.15u {vdd} 18.151u 0 22.65u 0 22.651u {vdd} 27.15u {vdd}
+ 27.151u 0 31.65u 0 31.651u {vdd} 36.15u {vdd} 36.151u 0)
vd1 d1 0 pwl(0u 0 9.15u 0 9.151u {vdd} 18.15u {vdd} 18.151u 0 22.65u 0
+ 22.651u {vdd} 27.15u {vdd} 27.151u 0 31.65u 0 31.651u {vdd} 36.15u {vdd}
+ 36.151u 0)
vd2 d2 0 pwl(0u 0 18.15u 0 18.151u {vdd} 27.15u {vdd} 27.151u 0 31.65u 0
+ 31.651u {vdd} 36.15u {vdd} 36.151u 0)
vd3 d3 0 pwl(0u 0 27.15u 0 27.151u {vdd} 36.15u {vdd} 36.151u 0)
vd4 d4 0 pwl(0u 0 36.15u 0 36.151u {vdd})
ven en_source 0 pwl(0 0 0.2u 0 0.201u {vdd} 4.6u {vdd} 4.601u 0 4.7u 0
+ 4.701u {vdd} 9.1u {vdd} 9.101u 0 9.2u 0 9.201u {vdd} 13.6u {vdd} 13.601u 0
+ 13.7u 0 13.701u {vdd} 18.1u {vdd} 18.101u 0 18.2u 0 18.201u {vdd}
+ 22.6u {vdd} 22.601u 0 22.7u 0 22.701u {vdd} 27.1u {vdd} 27.101u 0 27.2u 0
+ 27.201u {vdd} 31.6u {vdd} 31.601u 0 31.7u 0 31.701u {vdd} 36.1u {vdd}
+ 36.101u 0 36.2u 0 36.201u {vdd} 40.6u {vdd} 40.601u 0)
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
* Each code's frequency is taken over 8 cycles from 2 us into its slot.
* A step is the rise in frequency from the lower code of a carry, in
* percent; a negative step is a carry that is not monotonic.
.control
set num_threads=1
tran 1n 40.7u
let half = v(vdd)[0] / 2
let slot = 0
foreach code 0 1 2 3 4 7 8 15 16
  let from = 0.2u + slot * 4.5u + 2u
  meas tran t_first when v(ring_clk)=$&half rise=1 td=$&from
  meas tran t_last when v(ring_clk)=$&half rise=9 td=$&from
  let freq_$code = 8 / (t_last - t_first)
  let slot = slot + 1
end

let step_0 = (freq_1 / freq_0 - 1) * 100
let step_1 = (freq_2 / freq_1 - 1) * 100
let step_3 = (freq_4 / freq_3 - 1) * 100
let step_7 = (freq_8 / freq_7 - 1) * 100
let step_15 = (freq_16 / freq_15 - 1) * 100
let steps = vector(5)
let steps[0] = step_0
let steps[1] = step_1
let steps[2] = step_3
let steps[3] = step_7
let steps[4] = step_15
let step_min = vecmin(steps)
let step_max = vecmax(steps)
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
