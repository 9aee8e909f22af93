v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -100 80 -100 80 100 -80 100 -80 -100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=p1 dir=in}
L 4 -100 -60 -80 -60 {}
T {p1} -75 -64 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=p2 dir=in}
L 4 -100 -40 -80 -40 {}
T {p2} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=p3 dir=in}
L 4 -100 -20 -80 -20 {}
T {p3} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=p4 dir=in}
L 4 -100 0 -80 0 {}
T {p4} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=p5 dir=in}
L 4 -100 20 -80 20 {}
T {p5} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=p6 dir=in}
L 4 -100 40 -80 40 {}
T {p6} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=p7 dir=in}
L 4 -100 60 -80 60 {}
T {p7} -75 56 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=hit dir=out}
L 4 80 0 100 0 {}
T {hit} 75 -4 0 1 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} 0 -96 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {vss} 0 88 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -116 0 0 0.2 0.2 {}
