comp.sp  comparator delay, swing, hysteresis and chatter
* ============================================================================
* comp.sp  comparator delay, swing, hysteresis and chatter
* ============================================================================

* ----------------------------------------------------------------------------
* Input timeline
* ----------------------------------------------------------------------------
* A fast triangle at 50 mV/us from 2 us and a slow one at 5 mV/us from 60 us
* give the delays. From 490 us each level is swept at 0.25 mV/us through
* +-3 mV, up in order and then down, one 35 us window a level, for the
* hysteresis. Last come 38 uV/us crawls up through l3 (from 1000 us) and down
* through l7 (from 1180 us) for chatter. The control block repeats these
* anchor times.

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
.param sweep     = 250
.param crawl     = 38
.param near      = 3m
.param lead      = 20m
.param t_fast    = 2u
.param t_slow    = 60u
.param t_hyst    = 490u
.param t_window  = 35u
.param t_crawl3  = 1000u
.param t_crawl7  = 1180u
.param t_end     = 1345u
.param t_lead    = {(lead - near) / slow}
.param t_sweep   = {2 * near / sweep}
.param t_crawl   = {2 * near / crawl}

vwave wave 0 pwl(
+ {0}                                          {lo}
+ {t_fast}                                     {lo}
+ {t_fast + span / fast}                       {hi}
+ {t_fast + span / fast + 2u}                  {hi}
+ {t_fast + 2 * span / fast + 2u}              {lo}
+ {t_slow}                                     {lo}
+ {t_slow + span / slow}                       {hi}
+ {t_slow + span / slow + 2u}                  {hi}
+ {t_slow + 2 * span / slow + 2u}              {lo}
+ {t_hyst + 0 * t_window}                      {lev1 - lead}
+ {t_hyst + 0 * t_window + t_lead}             {lev1 - near}
+ {t_hyst + 0 * t_window + t_lead + t_sweep}   {lev1 + near}
+ {t_hyst + 0 * t_window + 2 * t_lead + t_sweep} {lev1 + lead}
+ {t_hyst + 1 * t_window}                      {lev2 - lead}
+ {t_hyst + 1 * t_window + t_lead}             {lev2 - near}
+ {t_hyst + 1 * t_window + t_lead + t_sweep}   {lev2 + near}
+ {t_hyst + 1 * t_window + 2 * t_lead + t_sweep} {lev2 + lead}
+ {t_hyst + 2 * t_window}                      {lev3 - lead}
+ {t_hyst + 2 * t_window + t_lead}             {lev3 - near}
+ {t_hyst + 2 * t_window + t_lead + t_sweep}   {lev3 + near}
+ {t_hyst + 2 * t_window + 2 * t_lead + t_sweep} {lev3 + lead}
+ {t_hyst + 3 * t_window}                      {lev4 - lead}
+ {t_hyst + 3 * t_window + t_lead}             {lev4 - near}
+ {t_hyst + 3 * t_window + t_lead + t_sweep}   {lev4 + near}
+ {t_hyst + 3 * t_window + 2 * t_lead + t_sweep} {lev4 + lead}
+ {t_hyst + 4 * t_window}                      {lev5 - lead}
+ {t_hyst + 4 * t_window + t_lead}             {lev5 - near}
+ {t_hyst + 4 * t_window + t_lead + t_sweep}   {lev5 + near}
+ {t_hyst + 4 * t_window + 2 * t_lead + t_sweep} {lev5 + lead}
+ {t_hyst + 5 * t_window}                      {lev6 - lead}
+ {t_hyst + 5 * t_window + t_lead}             {lev6 - near}
+ {t_hyst + 5 * t_window + t_lead + t_sweep}   {lev6 + near}
+ {t_hyst + 5 * t_window + 2 * t_lead + t_sweep} {lev6 + lead}
+ {t_hyst + 6 * t_window}                      {lev7 - lead}
+ {t_hyst + 6 * t_window + t_lead}             {lev7 - near}
+ {t_hyst + 6 * t_window + t_lead + t_sweep}   {lev7 + near}
+ {t_hyst + 6 * t_window + 2 * t_lead + t_sweep} {lev7 + lead}
+ {t_hyst + 7 * t_window}                      {lev7 + lead}
+ {t_hyst + 7 * t_window + t_lead}             {lev7 + near}
+ {t_hyst + 7 * t_window + t_lead + t_sweep}   {lev7 - near}
+ {t_hyst + 7 * t_window + 2 * t_lead + t_sweep} {lev7 - lead}
+ {t_hyst + 8 * t_window}                      {lev6 + lead}
+ {t_hyst + 8 * t_window + t_lead}             {lev6 + near}
+ {t_hyst + 8 * t_window + t_lead + t_sweep}   {lev6 - near}
+ {t_hyst + 8 * t_window + 2 * t_lead + t_sweep} {lev6 - lead}
+ {t_hyst + 9 * t_window}                      {lev5 + lead}
+ {t_hyst + 9 * t_window + t_lead}             {lev5 + near}
+ {t_hyst + 9 * t_window + t_lead + t_sweep}   {lev5 - near}
+ {t_hyst + 9 * t_window + 2 * t_lead + t_sweep} {lev5 - lead}
+ {t_hyst + 10 * t_window}                     {lev4 + lead}
+ {t_hyst + 10 * t_window + t_lead}            {lev4 + near}
+ {t_hyst + 10 * t_window + t_lead + t_sweep}  {lev4 - near}
+ {t_hyst + 10 * t_window + 2 * t_lead + t_sweep} {lev4 - lead}
+ {t_hyst + 11 * t_window}                     {lev3 + lead}
+ {t_hyst + 11 * t_window + t_lead}            {lev3 + near}
+ {t_hyst + 11 * t_window + t_lead + t_sweep}  {lev3 - near}
+ {t_hyst + 11 * t_window + 2 * t_lead + t_sweep} {lev3 - lead}
+ {t_hyst + 12 * t_window}                     {lev2 + lead}
+ {t_hyst + 12 * t_window + t_lead}            {lev2 + near}
+ {t_hyst + 12 * t_window + t_lead + t_sweep}  {lev2 - near}
+ {t_hyst + 12 * t_window + 2 * t_lead + t_sweep} {lev2 - lead}
+ {t_hyst + 13 * t_window}                     {lev1 + lead}
+ {t_hyst + 13 * t_window + t_lead}            {lev1 + near}
+ {t_hyst + 13 * t_window + t_lead + t_sweep}  {lev1 - near}
+ {t_hyst + 13 * t_window + 2 * t_lead + t_sweep} {lev1 - lead}
+ {t_crawl3 - t_lead}                          {lev3 - lead}
+ {t_crawl3}                                   {lev3 - near}
+ {t_crawl3 + t_crawl}                         {lev3 + near}
+ {t_crawl3 + t_crawl + t_lead}                {lev3 + lead}
+ {t_crawl7 - t_lead}                          {lev7 + lead}
+ {t_crawl7}                                   {lev7 + near}
+ {t_crawl7 + t_crawl}                         {lev7 - near}
+ {t_crawl7 + t_crawl + t_lead}                {lev7 - lead}
+ {t_end}                                      {lev7 - lead})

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
+    xc1.a xc1.b xc2.a xc2.b xc3.a xc3.b xc4.a xc4.b xc5.a xc5.b xc6.a xc6.b xc7.a xc7.b

* results that outlive their own plot
setplot const
let hyst_at  = vector(8) * 0
let spread_at = vector(8) * 0
let room_at  = vector(8) * 0

* ramps, sweeps and crawl
tran 100n 1345u
let half_v = v(vdd)[0] / 2
set half = $&half_v

* hysteresis from the input at which stage 1 balances, which lags the
* 0.25 mV/us sweep by well under 0.1 mV where the output would lag by several
foreach k 1 2 3 4 5 6 7
  let from_up   = 490u + ($k - 1) * 35u
  let from_down = 490u + (14 - $k) * 35u
  set from_up   = $&from_up
  set from_down = $&from_down
  meas tran m_up find v(vin) when v(xc{$k}.a)=v(xc{$k}.b) cross=1 td=$from_up
  meas tran m_down find v(vin) when v(xc{$k}.a)=v(xc{$k}.b) cross=1 td=$from_down
  meas tran m_tap find v(l$k) at=$from_up
  let hyst_mv   = (m_up - m_down) * 1000
  let center_mv = ((m_up + m_down) / 2 - m_tap) * 1000
  let const.hyst_at[$k] = hyst_mv
  echo "c{$k}_hyst_mv = $&hyst_mv"
  echo "c{$k}_center_mv = $&center_mv"
end
let hyst_min = vecmin(const.hyst_at[1,7])
let hyst_max = vecmax(const.hyst_at[1,7])
echo "hyst_min_mv = $&hyst_min"
echo "hyst_max_mv = $&hyst_max"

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

* edges on the crawl up through l3 and down through l7, one each expected
let count   = length(time)
let inside3 = (time gt 1000u) * (time lt 1165u)
let inside7 = (time gt 1180u) * (time lt 1343u)
let pair3   = inside3[1,count-1] * inside3[0,count-2]
let pair7   = inside7[1,count-1] * inside7[0,count-2]
let high3   = v(c3) gt $half
let high7   = v(c7) gt $half
let flips3  = abs(high3[1,count-1] - high3[0,count-2]) * pair3
let flips7  = abs(high7[1,count-1] - high7[0,count-2]) * pair7
let edges3  = nint(mean(flips3) * (count - 1))
let edges7  = nint(mean(flips7) * (count - 1))
echo "c3_slow_edges = $&edges3"
echo "c7_slow_edges = $&edges7"

* a missing edge counts as well as an extra one
let extra = abs(edges3 - 1) + abs(edges7 - 1)
echo "slow_extra_edges = $&extra"
.endc

.end
