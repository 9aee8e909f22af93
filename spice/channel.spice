* wetick level-crossing channel
* ============================================================================
* channel.spice  ladder, comparators, event path and time-base core
* ============================================================================

.subckt wetick_channel vin vref_lo vref_hi ibias en d0 d1 d2 d3 d4
+ ring_clk q1 q2 q3 q4 q5 q6 q7 level0 level1 level2 dir evt vdd vss

* Reference ladder and bias
xladder vref_hi vref_lo l1 l2 l3 l4 l5 l6 l7 vdd vss ladder
xbias   ibias ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_c6 ib_c7
+       ib_p1 ib_p2 ib_p3 ib_p4 ib_p5 ib_p6 ib_p7 ib_dac vdd vss bias

* Comparators
xcomp1 vin l1 ib_c1 c1 vdd vss comp_p
xcomp2 vin l2 ib_c2 c2 vdd vss comp_p
xcomp3 vin l3 ib_c3 c3 vdd vss comp_p
xcomp4 vin l4 ib_c4 c4 vdd vss comp_n
xcomp5 vin l5 ib_c5 c5 vdd vss comp_n
xcomp6 vin l6 ib_c6 c6 vdd vss comp_n
xcomp7 vin l7 ib_c7 c7 vdd vss comp_n

* Pulse generators
xpulse1 c1 ib_p1 p1 vdd vss pulse_gen
xpulse2 c2 ib_p2 p2 vdd vss pulse_gen
xpulse3 c3 ib_p3 p3 vdd vss pulse_gen
xpulse4 c4 ib_p4 p4 vdd vss pulse_gen
xpulse5 c5 ib_p5 p5 vdd vss pulse_gen
xpulse6 c6 ib_p6 p6 vdd vss pulse_gen
xpulse7 c7 ib_p7 p7 vdd vss pulse_gen

* Event path
xor     p1 p2 p3 p4 p5 p6 p7 hit vdd vss or_tree
xenc    p1 p2 p3 p4 p5 p6 p7 c1 c2 c3 c4 c5 c6 c7 hit level0 level1 level2 dir evt
+       vdd vss encoder

* Time-base core
xcore   en d0 d1 d2 d3 d4 ib_dac hit q1 q2 q3 q4 q5 q6 q7 ring_clk vdd vss wetick_core

* Wire loads
* The input runs past all seven comparators and hit runs from the OR tree
* to the latch row, about 300 um each.
xcvin   vin vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xchit   hit vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

.ends wetick_channel
