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
B 5 -102.5 -12.5 -97.5 -7.5 {name=top dir=in}
L 4 -100 -10 -80 -10 {}
T {top} -75 -14 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=bot dir=in}
L 4 -100 10 -80 10 {}
T {bot} -75 6 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=l1 dir=out}
L 4 80 -60 100 -60 {}
T {l1} 75 -64 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=l2 dir=out}
L 4 80 -40 100 -40 {}
T {l2} 75 -44 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=l3 dir=out}
L 4 80 -20 100 -20 {}
T {l3} 75 -24 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=l4 dir=out}
L 4 80 0 100 0 {}
T {l4} 75 -4 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=l5 dir=out}
L 4 80 20 100 20 {}
T {l5} 75 16 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=l6 dir=out}
L 4 80 40 100 40 {}
T {l6} 75 36 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=l7 dir=out}
L 4 80 60 100 60 {}
T {l7} 75 56 0 1 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} 0 -96 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {vss} 0 88 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -116 0 0 0.2 0.2 {}
