v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -90 100 -90 100 90 -100 90 -100 -90 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=d0 dir=in}
L 4 -120 -50 -100 -50 {}
T {d0} -95 -54 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=d1 dir=in}
L 4 -120 -30 -100 -30 {}
T {d1} -95 -34 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=d2 dir=in}
L 4 -120 -10 -100 -10 {}
T {d2} -95 -14 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=d3 dir=in}
L 4 -120 10 -100 10 {}
T {d3} -95 6 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=d4 dir=in}
L 4 -120 30 -100 30 {}
T {d4} -95 26 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=iref dir=inout}
L 4 -120 50 -100 50 {}
T {iref} -95 46 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=iout dir=inout}
L 4 100 0 120 0 {}
T {iout} 95 -4 0 1 0.2 0.2 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
L 4 0 -110 0 -90 {}
T {vdd} 0 -86 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
L 4 0 90 0 110 {}
T {vss} 0 78 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -106 0 0 0.2 0.2 {}
