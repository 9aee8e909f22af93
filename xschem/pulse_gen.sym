v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -90 -50 90 -50 90 50 -90 50 -90 -50 {}
B 5 -112.5 -12.5 -107.5 -7.5 {name=c dir=in}
L 4 -110 -10 -90 -10 {}
T {c} -85 -14 0 0 0.2 0.2 {}
B 5 -112.5 7.5 -107.5 12.5 {name=ib dir=inout}
L 4 -110 10 -90 10 {}
T {ib} -85 6 0 0 0.2 0.2 {}
B 5 107.5 -2.5 112.5 2.5 {name=p dir=out}
L 4 90 0 110 0 {}
T {p} 85 -4 0 1 0.2 0.2 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 4 0 -70 0 -50 {}
T {vdd} 0 -46 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 0 50 0 70 {}
T {vss} 0 38 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -90 -66 0 0 0.2 0.2 {}
