comp.sp  comparator delay, swing, hysteresis and chatter
* ============================================================================
* comp.sp  comparator delay, swing, hysteresis and chatter
* ============================================================================

* ----------------------------------------------------------------------------
* Input timeline
* ----------------------------------------------------------------------------
* A fast triangle at 50 mV/us from 2 us and a slow one at 5 mV/us from 60 us
* give the delays. From 490 us the input crawls at 38 uV/us through +-2 mV of
* each level, up in order and then down, one 118 us window a level, for the
* hysteresis and for chatter. The control block repeats these anchor times.

.param step      = {(vref_hi - vref_lo) / 8}
.param lo        = {vref_lo + 0.5 * step}
.param hi        = {vref_lo + 7.5 * step}
.param lev1      = {vref_lo + 1 * step}
.param lev2      = {vref_lo + 2 * step}
.param lev3      = {vref_lo + 3 * step}
.param lev4      = {vref_lo + 4 * step}
.param lev5      = {vref_lo + 5 * step}
.param lev6      = {vref_lo + 6 * step}
.param lev7      = {vref_lo + 7 * step}
.param span      = {hi - lo}
.param fast      = 50e3
.param slow      = 5e3
.param crawl     = 38
.param near      = 2m
.param lead      = 20m
.param t_fast    = 2u
.param t_slow    = 60u
.param t_crawl   = 490u
.param t_window  = 118u
.param t_end     = 2145u
.param t_lead    = {(lead - near) / slow}
.param t_near    = {2 * near / crawl}

vwave wave 0 pwl(
+ {0}                                            {lo}
+ {t_fast}                                       {lo}
+ {t_fast + span / fast}                         {hi}
+ {t_fast + span / fast + 2u}                    {hi}
+ {t_fast + 2 * span / fast + 2u}                {lo}
+ {t_slow}                                       {lo}
+ {t_slow + span / slow}                         {hi}
+ {t_slow + span / slow + 2u}                    {hi}
+ {t_slow + 2 * span / slow + 2u}                {lo}
+ {t_crawl + 0 * t_window}                       {lev1 - lead}
+ {t_crawl + 0 * t_window + t_lead}              {lev1 - near}
+ {t_crawl + 0 * t_window + t_lead + t_near}     {lev1 + near}
+ {t_crawl + 0 * t_window + 2 * t_lead + t_near} {lev1 + lead}
+ {t_crawl + 1 * t_window}                       {lev2 - lead}
+ {t_crawl + 1 * t_window + t_lead}              {lev2 - near}
+ {t_crawl + 1 * t_window + t_lead + t_near}     {lev2 + near}
+ {t_crawl + 1 * t_window + 2 * t_lead + t_near} {lev2 + lead}
+ {t_crawl + 2 * t_window}                       {lev3 - lead}
+ {t_crawl + 2 * t_window + t_lead}              {lev3 - near}
+ {t_crawl + 2 * t_window + t_lead + t_near}     {lev3 + near}
+ {t_crawl + 2 * t_window + 2 * t_lead + t_near} {lev3 + lead}
+ {t_crawl + 3 * t_window}                       {lev4 - lead}
+ {t_crawl + 3 * t_window + t_lead}              {lev4 - near}
+ {t_crawl + 3 * t_window + t_lead + t_near}     {lev4 + near}
+ {t_crawl + 3 * t_window + 2 * t_lead + t_near} {lev4 + lead}
+ {t_crawl + 4 * t_window}                       {lev5 - lead}
+ {t_crawl + 4 * t_window + t_lead}              {lev5 - near}
+ {t_crawl + 4 * t_window + t_lead + t_near}     {lev5 + near}
+ {t_crawl + 4 * t_window + 2 * t_lead + t_near} {lev5 + lead}
+ {t_crawl + 5 * t_window}                       {lev6 - lead}
+ {t_crawl + 5 * t_window + t_lead}              {lev6 - near}
+ {t_crawl + 5 * t_window + t_lead + t_near}     {lev6 + near}
+ {t_crawl + 5 * t_window + 2 * t_lead + t_near} {lev6 + lead}
+ {t_crawl + 6 * t_window}                       {lev7 - lead}
+ {t_crawl + 6 * t_window + t_lead}              {lev7 - near}
+ {t_crawl + 6 * t_window + t_lead + t_near}     {lev7 + near}
+ {t_crawl + 6 * t_window + 2 * t_lead + t_near} {lev7 + lead}
+ {t_crawl + 7 * t_window}                       {lev7 + lead}
+ {t_crawl + 7 * t_window + t_lead}              {lev7 + near}
+ {t_crawl + 7 * t_window + t_lead + t_near}     {lev7 - near}
+ {t_crawl + 7 * t_window + 2 * t_lead + t_near} {lev7 - lead}
+ {t_crawl + 8 * t_window}                       {lev6 + lead}
+ {t_crawl + 8 * t_window + t_lead}              {lev6 + near}
+ {t_crawl + 8 * t_window + t_lead + t_near}     {lev6 - near}
+ {t_crawl + 8 * t_window + 2 * t_lead + t_near} {lev6 - lead}
+ {t_crawl + 9 * t_window}                       {lev5 + lead}
+ {t_crawl + 9 * t_window + t_lead}              {lev5 + near}
+ {t_crawl + 9 * t_window + t_lead + t_near}     {lev5 - near}
+ {t_crawl + 9 * t_window + 2 * t_lead + t_near} {lev5 - lead}
+ {t_crawl + 10 * t_window}                      {lev4 + lead}
+ {t_crawl + 10 * t_window + t_lead}             {lev4 + near}
+ {t_crawl + 10 * t_window + t_lead + t_near}    {lev4 - near}
+ {t_crawl + 10 * t_window + 2 * t_lead + t_near} {lev4 - lead}
+ {t_crawl + 11 * t_window}                      {lev3 + lead}
+ {t_crawl + 11 * t_window + t_lead}             {lev3 + near}
+ {t_crawl + 11 * t_window + t_lead + t_near}    {lev3 - near}
+ {t_crawl + 11 * t_window + 2 * t_lead + t_near} {lev3 - lead}
+ {t_crawl + 12 * t_window}                      {lev2 + lead}
+ {t_crawl + 12 * t_window + t_lead}             {lev2 + near}
+ {t_crawl + 12 * t_window + t_lead + t_near}    {lev2 - near}
+ {t_crawl + 12 * t_window + 2 * t_lead + t_near} {lev2 - lead}
+ {t_crawl + 13 * t_window}                      {lev1 + lead}
+ {t_crawl + 13 * t_window + t_lead}             {lev1 + near}
+ {t_crawl + 13 * t_window + t_lead + t_near}    {lev1 - near}
+ {t_crawl + 13 * t_window + 2 * t_lead + t_near} {lev1 - lead}
+ {t_end}                                        {lev1 - lead})

rsource wave vin 10k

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
* Comparators and their pulse generators
* ----------------------------------------------------------------------------

xc1 vin l1 ib_c1 c1 vdd 0 comp_p
xc2 vin l2 ib_c2 c2 vdd 0 comp_p
xc3 vin l3 ib_c3 c3 vdd 0 comp_p
xc4 vin l4 ib_c4 c4 vdd 0 comp_n
xc5 vin l5 ib_c5 c5 vdd 0 comp_n
xc6 vin l6 ib_c6 c6 vdd 0 comp_n
xc7 vin l7 ib_c7 c7 vdd 0 comp_n

xpg1 c1 ib_p1 p1 vdd 0 pulse_gen
xpg2 c2 ib_p2 p2 vdd 0 pulse_gen
xpg3 c3 ib_p3 p3 vdd 0 pulse_gen
xpg4 c4 ib_p4 p4 vdd 0 pulse_gen
xpg5 c5 ib_p5 p5 vdd 0 pulse_gen
xpg6 c6 ib_p6 p6 vdd 0 pulse_gen
xpg7 c7 ib_p7 p7 vdd 0 pulse_gen

* pulse outputs carry the OR tree and encoder input load as wire and gate
xcp1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xcp2 p2 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xcp3 p3 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xcp4 p4 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xcp5 p5 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xcp6 p6 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xcp7 p7 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1

* ----------------------------------------------------------------------------
* Runs and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
save vin wave vdd l1 l2 l3 l4 l5 l6 l7 c1 c2 c3 c4 c5 c6 c7
+    xc1.s2 xc2.s2 xc3.s2 xc4.s2 xc5.s2 xc6.s2 xc7.s2 xc3.tail

* results that outlive their own plot
setplot const
let hyst_at  = vector(8) * 0
let spread_at = vector(8) * 0
let room_at  = vector(8) * 0
let extra_at = vector(8) * 0

* ramps and crawls
tran 100n 2145u
let half_v = v(vdd)[0] / 2
set half = $&half_v

* hysteresis and edges in each crawl window; the output lags the input
* by about 1 us, which adds under 0.1 mV to each threshold
let count = length(time)
foreach k 1 2 3 4 5 6 7
  let from_up   = 490u + ($k - 1) * 118u
  let from_down = 490u + (14 - $k) * 118u
  set from_up   = $&from_up
  set from_down = $&from_down
  meas tran m_up find v(vin) when v(c$k)=$half rise=1 td=$from_up
  meas tran m_down find v(vin) when v(c$k)=$half fall=1 td=$from_down
  meas tran m_tap find v(l$k) at=$from_up
  let hyst_mv   = (m_up - m_down) * 1000
  let center_mv = ((m_up + m_down) / 2 - m_tap) * 1000
  let const.hyst_at[$k] = hyst_mv
  echo "c{$k}_hyst_mv = $&hyst_mv"
  echo "c{$k}_center_mv = $&center_mv"

  let high  = v(c$k) gt $half
  let flips = abs(high[1,count-1] - high[0,count-2])
  let in_up   = (time gt from_up) * (time lt from_up + 116u)
  let in_down = (time gt from_down) * (time lt from_down + 116u)
  let edges_up   = nint(mean(flips * in_up[1,count-1] * in_up[0,count-2]) * (count - 1))
  let edges_down = nint(mean(flips * in_down[1,count-1] * in_down[0,count-2]) * (count - 1))
  let const.extra_at[$k] = abs(edges_up - 1) + abs(edges_down - 1)
  echo "c{$k}_crawl_up_edges = $&edges_up"
  echo "c{$k}_crawl_down_edges = $&edges_down"
end
let hyst_min = vecmin(const.hyst_at[1,7])
let hyst_max = vecmax(const.hyst_at[1,7])
let extra    = mean(const.extra_at[1,7]) * 7
echo "hyst_min_mv = $&hyst_min"
echo "hyst_max_mv = $&hyst_max"

* a missing edge counts as well as an extra one
echo "slow_extra_edges = $&extra"

* delay at 50 and 5 mV/us, both directions, and stage 2 swing
foreach k 1 2 3 4 5 6 7
  meas tran m_x_fu when v(vin)=v(l$k) rise=1 td=2u
  meas tran m_o_fu when v(c$k)=$half rise=1 td=2u
  meas tran m_x_fd when v(vin)=v(l$k) fall=1 td=24u
  meas tran m_o_fd when v(c$k)=$half fall=1 td=24u
  meas tran m_x_su when v(vin)=v(l$k) rise=1 td=60u
  meas tran m_o_su when v(c$k)=$half rise=1 td=60u
  meas tran m_x_sd when v(vin)=v(l$k) fall=1 td=271u
  meas tran m_o_sd when v(c$k)=$half fall=1 td=271u
  meas tran m_trip_up find v(xc{$k}.s2) when v(c$k)=$half rise=1 td=60u
  meas tran m_trip_down find v(xc{$k}.s2) when v(c$k)=$half fall=1 td=271u
  let trip_v = (m_trip_up + m_trip_down) / 2
  meas tran m_s2_min min v(xc{$k}.s2) from=2u to=482u
  meas tran m_s2_max max v(xc{$k}.s2) from=2u to=482u
  let delay_fu = (m_o_fu - m_x_fu) * 1e6
  let delay_fd = (m_o_fd - m_x_fd) * 1e6
  let delay_su = (m_o_su - m_x_su) * 1e6
  let delay_sd = (m_o_sd - m_x_sd) * 1e6
  let spread_up   = abs(delay_su - delay_fu)
  let spread_down = abs(delay_sd - delay_fd)
  let const.spread_at[$k] = (spread_up + spread_down + abs(spread_up - spread_down)) / 2
  let low_room  = trip_v - m_s2_min
  let high_room = m_s2_max - trip_v
  let const.room_at[$k] = (low_room + high_room - abs(low_room - high_room)) / 2
  echo "c{$k}_delay_fast_up_us = $&delay_fu"
  echo "c{$k}_delay_fast_down_us = $&delay_fd"
  echo "c{$k}_delay_slow_up_us = $&delay_su"
  echo "c{$k}_delay_slow_down_us = $&delay_sd"
  echo "c{$k}_trip_v = $&trip_v"
  echo "c{$k}_s2_min_v = $&m_s2_min"
  echo "c{$k}_s2_max_v = $&m_s2_max"
end
let spread_p = vecmax(const.spread_at[1,3])
let spread_n = vecmax(const.spread_at[4,7])
let margin   = vecmin(const.room_at[1,7])
echo "delay_spread_p_us = $&spread_p"
echo "delay_spread_n_us = $&spread_n"
echo "s2_margin_v = $&margin"

* l3 tail headroom where the input crosses the level on the slow ramps
meas tran m_tail_up find v(xc3.tail) when v(vin)=v(l3) rise=1 td=60u
meas tran m_tail_down find v(xc3.tail) when v(vin)=v(l3) fall=1 td=271u
let tail_top    = (m_tail_up + m_tail_down + abs(m_tail_up - m_tail_down)) / 2
let tail_vds_mv = (v(vdd)[0] - tail_top) * 1000
echo "tail_vds_c3_mv = $&tail_vds_mv"
.endc

.end
