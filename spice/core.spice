* wetick time-base core
* ============================================================================
* core.spice  ring oscillator, DAC, phase latches and bias
* ============================================================================

.subckt wetick_core en d0 d1 d2 d3 d4 iref hold q1 q2 q3 q4 q5 q6 q7 ring_clk
+ vdd vss

* DAC and starve bias
xdac   d0 d1 d2 d3 d4 iref idac vdd vss ring_dac
xbias  idac ibp ibn vdd vss ring_bias

* ring
xring  en ibp ibn r1 r2 r3 r4 r5 r6 r7 ring_clk vdd vss ring

* phase latches
xlat1  r1 hold q1 vdd vss phase_latch
xlat2  r2 hold q2 vdd vss phase_latch
xlat3  r3 hold q3 vdd vss phase_latch
xlat4  r4 hold q4 vdd vss phase_latch
xlat5  r5 hold q5 vdd vss phase_latch
xlat6  r6 hold q6 vdd vss phase_latch
xlat7  r7 hold q7 vdd vss phase_latch

.ends wetick_core
