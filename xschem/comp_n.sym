v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
L 4 -100 -20 -80 -20 {}
T {inp} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inm dir=in}
L 4 -100 0 -80 0 {}
T {inm} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ib dir=in}
L 4 -100 20 -80 20 {}
T {ib} -75 16 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 80 0 100 0 {}
T {out} 75 -4 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 0 -56 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {vss} 0 48 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -76 0 0 0.2 0.2 {}
