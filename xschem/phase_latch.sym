v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -110 -50 110 -50 110 50 -110 50 -110 -50 {}
B 5 -132.5 -12.5 -127.5 -7.5 {name=d dir=in}
L 4 -130 -10 -110 -10 {}
T {d} -105 -14 0 0 0.2 0.2 {}
B 5 -132.5 7.5 -127.5 12.5 {name=hold dir=in}
L 4 -130 10 -110 10 {}
T {hold} -105 6 0 0 0.2 0.2 {}
B 5 127.5 -2.5 132.5 2.5 {name=q dir=out}
L 4 110 0 130 0 {}
T {q} 105 -4 0 1 0.2 0.2 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 4 0 -70 0 -50 {}
T {vdd} 0 -46 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 0 50 0 70 {}
T {vss} 0 38 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -110 -66 0 0 0.2 0.2 {}
