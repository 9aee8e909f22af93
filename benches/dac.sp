* wetick ring DAC steps at its carries
* ============================================================================
* dac.sp  ring frequency steps at the DAC carries
* ============================================================================

.include spice/core.spice

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vramp   vdd     0       pwl(0 0 1u {vdd})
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
* Runs and figures
* ----------------------------------------------------------------------------
* Each code runs 8 cycles from 2 us. A step is the rise in frequency
* from the lower code of a carry, in percent; a negative step is a carry
* that is not monotonic.
.control
set num_threads=1
foreach code 0 1 2 3 4 7 8 15 16
  let bit = 0
  while bit < 5
    let level = floor($code / 2^bit) - 2 * floor($code / 2^(bit + 1))
    alter ed$&bit gain = $&level
    let bit = bit + 1
  end
  tran 1n 3.7u
  let half = v(vdd)[length(time) - 1] / 2
  meas tran t_first when v(ring_clk)=$&half rise=1 td=2u
  meas tran t_last when v(ring_clk)=$&half rise=9 td=2u
  let freq = 8 / (t_last - t_first)
  set freq_$code = "$&freq"
end

let step_0 = ($freq_1 / $freq_0 - 1) * 100
let step_1 = ($freq_2 / $freq_1 - 1) * 100
let step_3 = ($freq_4 / $freq_3 - 1) * 100
let step_7 = ($freq_8 / $freq_7 - 1) * 100
let step_15 = ($freq_16 / $freq_15 - 1) * 100
let steps = vector(5)
let steps[0] = step_0
let steps[1] = step_1
let steps[2] = step_3
let steps[3] = step_7
let steps[4] = step_15
let step_min = vecmin(steps)
let step_max = vecmax(steps)
echo "step_0_1_pct = $&step_0"
echo "step_1_2_pct = $&step_1"
echo "step_3_4_pct = $&step_3"
echo "step_7_8_pct = $&step_7"
echo "step_15_16_pct = $&step_15"
echo "carry_step_min_pct = $&step_min"
echo "carry_step_max_pct = $&step_max"
.endc

.end
