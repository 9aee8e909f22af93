noise.sp  comparator and ladder noise from .noise
* ============================================================================
* noise.sp  comparator and ladder noise from .noise
* ============================================================================

* ngspice devices are silent in transient, so these figures are estimates
* from .noise. Each comparator's input sits 5 mV below its tap, where its
* output rests at a rail and the hysteresis switches are static, and the
* noise is taken at the stage-1 outputs. Output noise integrated from
* 100 Hz to 1 GHz over the gain at 100 Hz gives the input-referred rms
* noise; stage 1 limits that bandwidth, which is wider than the
* comparator's own, so the figure errs high. Noise below 100 Hz moves the
* trip point like offset. The ladder's and the 10 kOhm source's noise are
* included.

* Sparse solver: KLU gives wrong .noise results in ngspice-45
.option sparse

.param step = {(vref_hi - vref_lo) / 8}
.param below = 5m

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------

vsupply vdd   0 {vdd}
vtop    vtop  0 {vref_hi}
vbot    vbot  0 {vref_lo}
iref    vdd ibias {ibias}

xladder vtop vbot l1 l2 l3 l4 l5 l6 l7 vdd 0 ladder
xbias   ibias ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_c6 ib_c7
+       ib_p1 ib_p2 ib_p3 ib_p4 ib_p5 ib_p6 ib_p7 ib_dac vdd 0 bias
vload_dac vdd ib_dac 0

* ----------------------------------------------------------------------------
* Comparators, each with its own input through 10 kOhm
* ----------------------------------------------------------------------------

vsig1 w1 0 dc {vref_lo + 1 * step - below} ac 1
vsig2 w2 0 dc {vref_lo + 2 * step - below} ac 1
vsig3 w3 0 dc {vref_lo + 3 * step - below} ac 1
vsig4 w4 0 dc {vref_lo + 4 * step - below} ac 1
vsig5 w5 0 dc {vref_lo + 5 * step - below} ac 1
vsig6 w6 0 dc {vref_lo + 6 * step - below} ac 1
vsig7 w7 0 dc {vref_lo + 7 * step - below} ac 1

rsource1 w1 vin1 10k
rsource2 w2 vin2 10k
rsource3 w3 vin3 10k
rsource4 w4 vin4 10k
rsource5 w5 vin5 10k
rsource6 w6 vin6 10k
rsource7 w7 vin7 10k

xc1 vin1 l1 ib_c1 c1 vdd 0 comp_p
xc2 vin2 l2 ib_c2 c2 vdd 0 comp_p
xc3 vin3 l3 ib_c3 c3 vdd 0 comp_p
xc4 vin4 l4 ib_c4 c4 vdd 0 comp_n
xc5 vin5 l5 ib_c5 c5 vdd 0 comp_n
xc6 vin6 l6 ib_c6 c6 vdd 0 comp_n
xc7 vin7 l7 ib_c7 c7 vdd 0 comp_n

* pulse generator input load
xcl1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xcl2 c2 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xcl3 c3 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xcl4 c4 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xcl5 c5 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xcl6 c6 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xcl7 c7 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1

* ----------------------------------------------------------------------------
* Runs and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
setplot const
let rms_at         = vector(8) * 0
let total          = 0
let gain           = 0
let tap_rms_uv     = 0
let tap_density_nv = 0

* input-referred noise of each comparator
foreach k 1 2 3 4 5 6 7
  noise v(xc{$k}.a, xc{$k}.b) vsig$k dec 20 100 1g
  let const.total = onoise_total
  setplot previous
  let const.gain = onoise_spectrum[0] / inoise_spectrum[0]
  setplot const
  let rms_uv = total / gain * 1e6
  let rms_at[$k] = rms_uv
  echo "c{$k}_gain = $&gain"
  echo "c{$k}_rms_uv = $&rms_uv"
end
let rms_p = vecmax(rms_at[1,3])
let rms_n = vecmax(rms_at[4,7])
let rms_max = vecmax(rms_at[1,7])
echo "rms_p_uv = $&rms_p"
echo "rms_n_uv = $&rms_n"
echo "rms_max_uv = $&rms_max"

* ladder middle tap: thermal noise of the res_high_po string
noise v(l4) vsig4 dec 20 100 1g
let const.tap_rms_uv = onoise_total * 1e6
setplot previous
let const.tap_density_nv = onoise_spectrum[0] * 1e9
setplot const
echo "ladder_l4_rms_uv = $&tap_rms_uv"
echo "ladder_l4_density_nv = $&tap_density_nv"
.endc

.end
