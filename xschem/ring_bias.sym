v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -50 100 -50 100 50 -100 50 -100 -50 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=iin dir=in}
L 4 -120 0 -100 0 {}
T {iin} -95 -4 0 0 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=ibp dir=out}
L 4 100 -10 120 -10 {}
T {ibp} 95 -14 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=ibn dir=out}
L 4 100 10 120 10 {}
T {ibn} 95 6 0 1 0.2 0.2 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 4 0 -70 0 -50 {}
T {vdd} 0 -46 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 0 50 0 70 {}
T {vss} 0 38 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -66 0 0 0.2 0.2 {}
