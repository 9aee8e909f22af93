noise.sp  comparator and ladder noise from .noise
* ============================================================================
* noise.sp  comparator and ladder noise from .noise
* ============================================================================

* ngspice devices are silent in transient, so these figures are estimates
* from .noise. Each comparator is held just short of its rising trip point,
* output low, with stage 2's output s2 at 55 % of the supply. There stage 2
* is inside its swing, the output inverter has not begun to switch and both
* hysteresis switches are static (the one driven by s2 fully on and limited
* by its sink, the one driven by the inverter off), so the .noise gain is
* the comparator's open-loop gain where the decision is made. Any held level
* from 0.8 to 1.1 V gives the same gain within a few per cent. A comparator
* whose s2 is off its level by 10 mV or whose inverter output is above 5 %
* of the supply voids the figures.
*
* s2 is the high-impedance node of the current-mirror stage 2 and the input
* of the output inverter, which is far faster, so s2 sets the comparator's
* bandwidth (near 300 kHz for comp_p at tt, against 1.5 MHz for stage 1).
* Every noise source up to s2, shaped by that bandwidth, reaches the
* decision, and the rms noise at s2 from 100 Hz to 1 GHz over the gain from
* the input to s2 at 100 Hz is the input-referred rms noise. The ladder's
* and the 10 kOhm source's noise are included. Left out are the noise of the
* inverter and the Schmitt trigger, which is divided by the gain of 290 or
* more in front of it, noise below 100 Hz, which moves the trip point like
* offset, and the falling trip. Its decision is made low on stage 2's swing,
* where the s2-driven switch turns on while stage 2 leaves its rail, so no
* level there gives the open-loop gain alone.
*
* A DC servo in the bench holds s2 at its level, because inside the
* hysteresis window the operating point has two stable solutions and a plain
* .op lands on either. The servo adds to the input source through a filter
* with its corner near 1e-10 Hz, so its loop is open in the .noise band and
* it makes no noise of its own.

* Sparse solver: KLU gives wrong .noise results in ngspice-45
.option sparse

.param step = {(vref_hi - vref_lo) / 8}
.param held = 0.55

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
* Operating-point servo
* ----------------------------------------------------------------------------

vhold hold 0 {held * vdd}

.subckt servo level ws sense hold
eerror error 0 sense hold 1
lfilter error filtered 1e9
rfilter filtered 0 1 noisy=0
eservo ws level filtered 0 10
.ends

vlevel1 level1 0 {vref_lo + 1 * step}
vlevel2 level2 0 {vref_lo + 2 * step}
vlevel3 level3 0 {vref_lo + 3 * step}
vlevel4 level4 0 {vref_lo + 4 * step}
vlevel5 level5 0 {vref_lo + 5 * step}
vlevel6 level6 0 {vref_lo + 6 * step}
vlevel7 level7 0 {vref_lo + 7 * step}

xservo1 level1 ws1 xc1.s2 hold servo
xservo2 level2 ws2 xc2.s2 hold servo
xservo3 level3 ws3 xc3.s2 hold servo
xservo4 level4 ws4 xc4.s2 hold servo
xservo5 level5 ws5 xc5.s2 hold servo
xservo6 level6 ws6 xc6.s2 hold servo
xservo7 level7 ws7 xc7.s2 hold servo

* ----------------------------------------------------------------------------
* Comparators, each with its own input through 10 kOhm
* ----------------------------------------------------------------------------

vsig1 w1 ws1 dc 0 ac 1
vsig2 w2 ws2 dc 0 ac 1
vsig3 w3 ws3 dc 0 ac 1
vsig4 w4 ws4 dc 0 ac 1
vsig5 w5 ws5 dc 0 ac 1
vsig6 w6 ws6 dc 0 ac 1
vsig7 w7 ws7 dc 0 ac 1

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
let faults         = 0
let held_v         = 0
let first_v        = 0
let tap_rms_uv     = 0
let tap_density_nv = 0

* operating point check
op
foreach k 1 2 3 4 5 6 7
  let const.held_v = v(xc{$k}.s2)
  let const.first_v = v(xc{$k}.first)
  let const.faults = const.faults + (abs(v(xc{$k}.s2) - v(hold)) gt 0.01)
  let const.faults = const.faults + (v(xc{$k}.first) gt 0.05 * v(vdd))
  echo "c{$k}_s2_v = $&const.held_v"
  echo "c{$k}_first_v = $&const.first_v"
end
setplot const
if faults gt 0
  echo "error: $&faults comparator operating points off the held level"
else

* input-referred noise of each comparator
  foreach k 1 2 3 4 5 6 7
    noise v(xc{$k}.s2) vsig$k dec 20 100 1g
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
end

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
