* noise_known.cir  known-answer circuit for the noise bench's measures
* ============================================================================
* noise_known.cir  known-answer circuit for the noise bench's measures
* ============================================================================

* Each stand-in comparator is a 100 kOhm, C low-pass at its input followed by
* a gain of -10 to its node s2, so its input-referred rms noise is
* sqrt(kT/C): 64.35 uV for 1 pF at 27 C. s2 rests at the held level and
* first at 0 V, as in the bench's servoed operating point. The largest is
* second of the first three and last of the other four. The tap l4 is one
* more 100 kOhm, 1 pF low-pass (40.7 nV/rtHz).

vsupply vdd  0 1.8
vhold   hold 0 0.99

.subckt stand_in in hold cap=1p rest=0
rin in x 100k
cin x 0 {cap}
es2 s2 hold x 0 -10
vfirst first 0 {rest}
.ends

vsig1 w1 0 dc 0 ac 1
vsig2 w2 0 dc 0 ac 1
vsig3 w3 0 dc 0 ac 1
vsig4 w4 0 dc 0 ac 1
vsig5 w5 0 dc 0 ac 1
vsig6 w6 0 dc 0 ac 1
vsig7 w7 0 dc 0 ac 1

xc1 w1 hold stand_in cap=1p
xc2 w2 hold stand_in cap=0.25p
xc3 w3 hold stand_in cap=4p
xc4 w4 hold stand_in cap=1p
xc5 w5 hold stand_in cap=4p
xc6 w6 hold stand_in cap=1p
xc7 w7 hold stand_in cap=0.16p

rtap w4 l4 100k
ctap l4 0 1p
