v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -180 100 -180 100 180 -100 180 -100 -180 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=p1 dir=in}
L 4 -120 -140 -100 -140 {}
T {p1} -95 -144 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=p2 dir=in}
L 4 -120 -120 -100 -120 {}
T {p2} -95 -124 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=p3 dir=in}
L 4 -120 -100 -100 -100 {}
T {p3} -95 -104 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=p4 dir=in}
L 4 -120 -80 -100 -80 {}
T {p4} -95 -84 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=p5 dir=in}
L 4 -120 -60 -100 -60 {}
T {p5} -95 -64 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=p6 dir=in}
L 4 -120 -40 -100 -40 {}
T {p6} -95 -44 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=p7 dir=in}
L 4 -120 -20 -100 -20 {}
T {p7} -95 -24 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=c1 dir=in}
L 4 -120 0 -100 0 {}
T {c1} -95 -4 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=c2 dir=in}
L 4 -120 20 -100 20 {}
T {c2} -95 16 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=c3 dir=in}
L 4 -120 40 -100 40 {}
T {c3} -95 36 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=c4 dir=in}
L 4 -120 60 -100 60 {}
T {c4} -95 56 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=c5 dir=in}
L 4 -120 80 -100 80 {}
T {c5} -95 76 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=c6 dir=in}
L 4 -120 100 -100 100 {}
T {c6} -95 96 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=c7 dir=in}
L 4 -120 120 -100 120 {}
T {c7} -95 116 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=hit dir=in}
L 4 -120 140 -100 140 {}
T {hit} -95 136 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=level0 dir=out}
L 4 100 -40 120 -40 {}
T {level0} 95 -44 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=level1 dir=out}
L 4 100 -20 120 -20 {}
T {level1} 95 -24 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=level2 dir=out}
L 4 100 0 120 0 {}
T {level2} 95 -4 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=dir dir=out}
L 4 100 20 120 20 {}
T {dir} 95 16 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=evt dir=out}
L 4 100 40 120 40 {}
T {evt} 95 36 0 1 0.2 0.2 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
L 4 0 -200 0 -180 {}
T {vdd} 0 -176 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
L 4 0 180 0 200 {}
T {vss} 0 168 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -196 0 0 0.2 0.2 {}
