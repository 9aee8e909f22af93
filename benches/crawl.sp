crawl.sp  one pulse a crossing on very slow input ramps
* ============================================================================
* crawl.sp  pulse generators behind two comparators on 38 uV/us ramps
* ============================================================================

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* The 0.75 V (pfet pair) and 0.90 V (nfet pair) comparators each have an
* input of their own, which crawls at 38 uV/us from 2 mV below the level
* to 2 mV above it and back. The step is held to 2 ns so that every pulse
* generator edge is resolved.

.param step  = {(vref_hi - vref_lo) / 8}
.param lev3  = {vref_lo + 3 * step}
.param lev4  = {vref_lo + 4 * step}
.param near  = 2m
.param lead  = 10m
.param crawl = 38
.param t_lead = 10u
.param t_near = {2 * near / crawl}
.param t_top  = {2 * t_lead + t_near}
.param t_end  = {2 * t_top}

vwave3 wave3 0 pwl(0 {lev3 - lead} {t_lead} {lev3 - near} {t_lead + t_near} {lev3 + near}
+ {t_top} {lev3 + lead} {t_top + t_lead} {lev3 + near} {t_top + t_lead + t_near} {lev3 - near}
+ {t_end} {lev3 - lead})
vwave4 wave4 0 pwl(0 {lev4 - lead} {t_lead} {lev4 - near} {t_lead + t_near} {lev4 + near}
+ {t_top} {lev4 + lead} {t_top + t_lead} {lev4 + near} {t_top + t_lead + t_near} {lev4 - near}
+ {t_end} {lev4 - lead})
rsource3 wave3 vin3 10k
rsource4 wave4 vin4 10k

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------

vsupply vdd  0 {vdd}
vtop    vtop 0 {vref_hi}
vbot    vbot 0 {vref_lo}
iref    vdd ibias {ibias}

xladder vtop vbot l1 l2 l3 l4 l5 l6 l7 vdd 0 ladder
xbias   ibias ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_c6 ib_c7
+       ib_p1 ib_p2 ib_p3 ib_p4 ib_p5 ib_p6 ib_p7 ib_dac vdd 0 bias
vload_dac vdd ib_dac 0

* ----------------------------------------------------------------------------
* Comparators, pulse generators and their loads
* ----------------------------------------------------------------------------

xc3  vin3 l3 ib_c3 c3 vdd 0 comp_p
xc4  vin4 l4 ib_c4 c4 vdd 0 comp_n
xpg3 c3 ib_p3 p3 vdd 0 pulse_gen
xpg4 c4 ib_p4 p4 vdd 0 pulse_gen
xcp3 p3 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xcp4 p4 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
save vdd c3 c4 p3 p4
* t_top is 125.3 us and t_end 250.5 us for 2 mV at 38 uV/us and 10 us leads
tran 10n 250.5u 0 2n
let half_v = v(vdd)[0] / 2
set half = $&half_v
let t_mid_v = 125.3u
set t_mid = $&t_mid_v

setplot const
let extra_at = vector(5) * 0
let short_at = vector(5) * 0
let long_at  = vector(5) * 0
setplot tran1

* one full pulse on the way up and one on the way down
let count = length(time)
let index = 0
foreach k 3 4
  let high   = v(p$k) gt $half
  let flips  = abs(high[1,count-1] - high[0,count-2])
  let before = time[1,count-1] lt t_mid_v
  let edges_up   = nint(mean(flips * before) * (count - 1))
  let edges_down = nint(mean(flips * (1 - before)) * (count - 1))
  meas tran m_up trig v(p$k) val=$half rise=1 targ v(p$k) val=$half fall=1
  meas tran m_down trig v(p$k) val=$half rise=1 td=$t_mid targ v(p$k) val=$half fall=1 td=$t_mid
  let width_up   = m_up * 1e9
  let width_down = m_down * 1e9
  let const.extra_at[index] = abs(edges_up - 2) / 2 + abs(edges_down - 2) / 2
  let const.short_at[index] = (width_up + width_down - abs(width_up - width_down)) / 2
  let const.long_at[index]  = (width_up + width_down + abs(width_up - width_down)) / 2
  echo "c{$k}_pulse_up_ns = $&width_up"
  echo "c{$k}_pulse_down_ns = $&width_down"
  echo "c{$k}_pulse_edges_up = $&edges_up"
  echo "c{$k}_pulse_edges_down = $&edges_down"
  let index = index + 1
end

let extra     = const.extra_at[0] + const.extra_at[1]
let pulse_min = vecmin(const.short_at[0,1])
let pulse_max = vecmax(const.long_at[0,1])
echo "extra_pulses = $&extra"
echo "pulse_min_ns = $&pulse_min"
echo "pulse_max_ns = $&pulse_max"
.endc

.end
