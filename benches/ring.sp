* wetick ring oscillator start-up at DAC codes 0 and 31
* ============================================================================
* ring.sp  ring start-up at both DAC code ends
* ============================================================================

.include spice/core.spice

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd     vdd     0       pwl(0 0 1u {vdd})
vss     vss     0       0
iin0    vdd     ibias0  {ibias}
iin31   vdd     ibias31 {ibias}

xbias0  ibias0 c01 c02 c03 c04 c05 c06 c07 p01 p02 p03 p04 p05 p06 p07 idac0
+       vdd vss bias
xbias31 ibias31 c11 c12 c13 c14 c15 c16 c17 p11 p12 p13 p14 p15 p16 p17 idac31
+       vdd vss bias

* ----------------------------------------------------------------------------
* Cores
* ----------------------------------------------------------------------------
* en and the code bits are tied to the ramping supply, so the ring starts
* with the supply and no event closes the latches.
xcore0  vdd vss vss vss vss vss idac0 vss a1 a2 a3 a4 a5 a6 a7 clk0
+       vdd vss wetick_core
xcore31 vdd vdd vdd vdd vdd vdd idac31 vss b1 b2 b3 b4 b5 b6 b7 clk31
+       vdd vss wetick_core

* logic pin and wire loads
xla1 a1 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xla2 a2 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xla3 a3 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xla4 a4 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xla5 a5 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xla6 a6 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xla7 a7 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xlac clk0 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xlb1 b1 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xlb2 b2 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xlb3 b3 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xlb4 b4 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xlb5 b5 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xlb6 b6 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xlb7 b7 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xlbc clk31 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1

.save v(clk0) v(clk31) v(vdd)

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 1n 11u

* full-swing cycles: a low below 10 % of vdd, then a high above 90 %
let supply = v(vdd)
let vmax = supply[length(supply) - 1]
let lo = 0.1 * vmax
let hi = 0.9 * vmax
let tstart = 6u
let tstop = 11u

foreach node clk0 clk31
  let wave = v($node)
  let t = time
  let state = 0
  let count = 0
  let first = 0
  let last = 0
  let k = 0
  let n = length(t)
  while k < n
    if t[k] >= tstart
      if t[k] <= tstop
        if state = 0
          if wave[k] < lo
            let state = 1
          end
        else
          if wave[k] > hi
            let state = 0
            let count = count + 1
            if count = 1
              let first = t[k]
            end
            let last = t[k]
          end
        end
      end
    end
    let k = k + 1
  end
  if $node eq clk0
    let cycles_zero = count
    let span_zero = last - first
  else
    let cycles_top = count
    let span_top = last - first
  end
end

let freq_zero = 0
if cycles_zero > 1
  let freq_zero = (cycles_zero - 1) / span_zero / 1e6
end
let freq_top = 0
if cycles_top > 1
  let freq_top = (cycles_top - 1) / span_top / 1e6
end
echo "cycles_code0 = $&cycles_zero"
echo "cycles_code31 = $&cycles_top"
echo "freq_code0_mhz = $&freq_zero"
echo "freq_code31_mhz = $&freq_top"
.endc

.end
