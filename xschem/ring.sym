v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -90 -110 90 -110 90 110 -90 110 -90 -110 {}
B 5 -112.5 -22.5 -107.5 -17.5 {name=en dir=in}
L 4 -110 -20 -90 -20 {}
T {en} -85 -24 0 0 0.2 0.2 {}
B 5 -112.5 -2.5 -107.5 2.5 {name=ibp dir=in}
L 4 -110 0 -90 0 {}
T {ibp} -85 -4 0 0 0.2 0.2 {}
B 5 -112.5 17.5 -107.5 22.5 {name=ibn dir=in}
L 4 -110 20 -90 20 {}
T {ibn} -85 16 0 0 0.2 0.2 {}
B 5 107.5 -72.5 112.5 -67.5 {name=r1 dir=out}
L 4 90 -70 110 -70 {}
T {r1} 85 -74 0 1 0.2 0.2 {}
B 5 107.5 -52.5 112.5 -47.5 {name=r2 dir=out}
L 4 90 -50 110 -50 {}
T {r2} 85 -54 0 1 0.2 0.2 {}
B 5 107.5 -32.5 112.5 -27.5 {name=r3 dir=out}
L 4 90 -30 110 -30 {}
T {r3} 85 -34 0 1 0.2 0.2 {}
B 5 107.5 -12.5 112.5 -7.5 {name=r4 dir=out}
L 4 90 -10 110 -10 {}
T {r4} 85 -14 0 1 0.2 0.2 {}
B 5 107.5 7.5 112.5 12.5 {name=r5 dir=out}
L 4 90 10 110 10 {}
T {r5} 85 6 0 1 0.2 0.2 {}
B 5 107.5 27.5 112.5 32.5 {name=r6 dir=out}
L 4 90 30 110 30 {}
T {r6} 85 26 0 1 0.2 0.2 {}
B 5 107.5 47.5 112.5 52.5 {name=r7 dir=out}
L 4 90 50 110 50 {}
T {r7} 85 46 0 1 0.2 0.2 {}
B 5 107.5 67.5 112.5 72.5 {name=ring_clk dir=out}
L 4 90 70 110 70 {}
T {ring_clk} 85 66 0 1 0.2 0.2 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd dir=inout}
L 4 0 -130 0 -110 {}
T {vdd} 0 -106 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
L 4 0 110 0 130 {}
T {vss} 0 98 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -90 -126 0 0 0.2 0.2 {}
