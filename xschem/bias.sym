v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -90 -180 90 -180 90 180 -90 180 -90 -180 {}
B 5 -112.5 -2.5 -107.5 2.5 {name=ibias dir=in}
L 4 -110 0 -90 0 {}
T {ibias} -85 -4 0 0 0.2 0.2 {}
B 5 107.5 -142.5 112.5 -137.5 {name=ib_c1 dir=out}
L 4 90 -140 110 -140 {}
T {ib_c1} 85 -144 0 1 0.2 0.2 {}
B 5 107.5 -122.5 112.5 -117.5 {name=ib_c2 dir=out}
L 4 90 -120 110 -120 {}
T {ib_c2} 85 -124 0 1 0.2 0.2 {}
B 5 107.5 -102.5 112.5 -97.5 {name=ib_c3 dir=out}
L 4 90 -100 110 -100 {}
T {ib_c3} 85 -104 0 1 0.2 0.2 {}
B 5 107.5 -82.5 112.5 -77.5 {name=ib_c4 dir=out}
L 4 90 -80 110 -80 {}
T {ib_c4} 85 -84 0 1 0.2 0.2 {}
B 5 107.5 -62.5 112.5 -57.5 {name=ib_c5 dir=out}
L 4 90 -60 110 -60 {}
T {ib_c5} 85 -64 0 1 0.2 0.2 {}
B 5 107.5 -42.5 112.5 -37.5 {name=ib_c6 dir=out}
L 4 90 -40 110 -40 {}
T {ib_c6} 85 -44 0 1 0.2 0.2 {}
B 5 107.5 -22.5 112.5 -17.5 {name=ib_c7 dir=out}
L 4 90 -20 110 -20 {}
T {ib_c7} 85 -24 0 1 0.2 0.2 {}
B 5 107.5 -2.5 112.5 2.5 {name=ib_p1 dir=out}
L 4 90 0 110 0 {}
T {ib_p1} 85 -4 0 1 0.2 0.2 {}
B 5 107.5 17.5 112.5 22.5 {name=ib_p2 dir=out}
L 4 90 20 110 20 {}
T {ib_p2} 85 16 0 1 0.2 0.2 {}
B 5 107.5 37.5 112.5 42.5 {name=ib_p3 dir=out}
L 4 90 40 110 40 {}
T {ib_p3} 85 36 0 1 0.2 0.2 {}
B 5 107.5 57.5 112.5 62.5 {name=ib_p4 dir=out}
L 4 90 60 110 60 {}
T {ib_p4} 85 56 0 1 0.2 0.2 {}
B 5 107.5 77.5 112.5 82.5 {name=ib_p5 dir=out}
L 4 90 80 110 80 {}
T {ib_p5} 85 76 0 1 0.2 0.2 {}
B 5 107.5 97.5 112.5 102.5 {name=ib_p6 dir=out}
L 4 90 100 110 100 {}
T {ib_p6} 85 96 0 1 0.2 0.2 {}
B 5 107.5 117.5 112.5 122.5 {name=ib_p7 dir=out}
L 4 90 120 110 120 {}
T {ib_p7} 85 116 0 1 0.2 0.2 {}
B 5 107.5 137.5 112.5 142.5 {name=ib_dac dir=out}
L 4 90 140 110 140 {}
T {ib_dac} 85 136 0 1 0.2 0.2 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
L 4 0 -200 0 -180 {}
T {vdd} 0 -176 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
L 4 0 180 0 200 {}
T {vss} 0 168 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -90 -196 0 0 0.2 0.2 {}
