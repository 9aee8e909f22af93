offset.sp  comparator input offset at l3 and l7
* ============================================================================
* offset.sp  comparator input offset at l3 and l7
* ============================================================================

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

* branches of the comparators and pulse generators that are not placed
vload_c1  vdd ib_c1  0
vload_c2  vdd ib_c2  0
vload_c4  vdd ib_c4  0
vload_c5  vdd ib_c5  0
vload_c6  vdd ib_c6  0
vload_p1  vdd ib_p1  0
vload_p2  vdd ib_p2  0
vload_p4  vdd ib_p4  0
vload_p5  vdd ib_p5  0
vload_p6  vdd ib_p6  0
vload_dac vdd ib_dac 0

* ----------------------------------------------------------------------------
* Inputs and comparators
* ----------------------------------------------------------------------------
* Each comparator has its own triangle, +-40 mV about its nominal level at
* 0.5 mV/us, so both are measured in one run. The output lags the input by
* about the same time in both directions, so the lag cancels in the mean.

.param step   = {(vref_hi - vref_lo) / 8}
.param lev3   = {vref_lo + 3 * step}
.param lev7   = {vref_lo + 7 * step}
.param swing  = 40m
.param slope  = 500
.param t_on   = 5u
.param t_ramp = {2 * swing / slope}

vwave3 wave3 0 pwl(0 {lev3 - swing} {t_on} {lev3 - swing} {t_on + t_ramp} {lev3 + swing}
+                  {t_on + t_ramp + 5u} {lev3 + swing} {t_on + 2 * t_ramp + 5u} {lev3 - swing})
vwave7 wave7 0 pwl(0 {lev7 - swing} {t_on} {lev7 - swing} {t_on + t_ramp} {lev7 + swing}
+                  {t_on + t_ramp + 5u} {lev7 + swing} {t_on + 2 * t_ramp + 5u} {lev7 - swing})
rsource3 wave3 vin3 10k
rsource7 wave7 vin7 10k

xc3 vin3 l3 ib_c3 c3 vdd 0 comp_p
xc7 vin7 l7 ib_c7 c7 vdd 0 comp_n

xpg3 c3 ib_p3 p3 vdd 0 pulse_gen
xpg7 c7 ib_p7 p7 vdd 0 pulse_gen
xcp3 p3 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xcp7 p7 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1

* ----------------------------------------------------------------------------
* Trip points
* ----------------------------------------------------------------------------
* The offset is the mean of the two trip points less the sample's own tap
* voltage, so ladder mismatch is not counted against the comparator.

.control
set num_threads=1
save vin3 vin7 vdd l3 l7 c3 c7

tran 100n 335u
let half_v = v(vdd)[0] / 2
set half = $&half_v

foreach k 3 7
  meas tran m_up find v(vin$k) when v(c$k)=$half rise=1 td=5u
  meas tran m_down find v(vin$k) when v(c$k)=$half fall=1 td=170u
  meas tran m_tap find v(l$k) at=5u
  let offset_mv = ((m_up + m_down) / 2 - m_tap) * 1000
  let width_mv  = (m_up - m_down) * 1000
  echo "c{$k}_tap_v = $&m_tap"
  echo "c{$k}_up_v = $&m_up"
  echo "c{$k}_down_v = $&m_down"
  echo "c{$k}_width_mv = $&width_mv"
  set offset$k = $&offset_mv
end

echo "p_mv = $offset3"
echo "n_mv = $offset7"
.endc

.end
