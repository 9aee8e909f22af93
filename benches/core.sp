* wetick drawn core, ring start at DAC codes 0 and 31
* ============================================================================
* core.sp  ring start of the drawn core at both code ends
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and DAC reference
* ----------------------------------------------------------------------------
* The bias block's DAC output is a 300 nA mirror, 6 of the 20 units of the
* bias input, stood in for here by a current sink.
vdd     vdd     0       pwl(0 0 1u {vdd})
vss     vss     0       0
iref0   iref0   vss     {0.3 * ibias}
iref31  iref31  vss     {0.3 * ibias}

* ----------------------------------------------------------------------------
* Cores
* ----------------------------------------------------------------------------
* en and the code bits follow the ramping supply, so the ring starts with the
* supply and no event closes the latches.
xcore0  vdd vss vss vss vss vss iref0 vss a1 a2 a3 a4 a5 a6 a7 code0
+       vdd vss wetick_core
xcore31 vdd vdd vdd vdd vdd vdd iref31 vss b1 b2 b3 b4 b5 b6 b7 code31
+       vdd vss wetick_core

* logic pin and wire loads
xla1 a1 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xla2 a2 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xla3 a3 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xla4 a4 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xla5 a5 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xla6 a6 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xla7 a7 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xlac code0 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xlb1 b1 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xlb2 b2 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xlb3 b3 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xlb4 b4 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xlb5 b5 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xlb6 b6 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xlb7 b7 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
xlbc code31 vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1

* Same solver settings as the channel bench
.option klu

.save v(code0) v(code31) v(vdd)

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 1n 11u 0 2n
set cycle_nodes = ( code0 code31 )
let cycle_start = 6u
let cycle_stop = 11u
.endc

.include benches/cycles.ctl

.end
