v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_dac.sch  5-bit ring current DAC with base current} -600 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=d0}
C {devices/ipin.sym} -600 -260 0 0 {name=p2 lab=d1}
C {devices/ipin.sym} -600 -220 0 0 {name=p3 lab=d2}
C {devices/ipin.sym} -600 -180 0 0 {name=p4 lab=d3}
C {devices/ipin.sym} -600 -140 0 0 {name=p5 lab=d4}
C {devices/iopin.sym} -600 -100 0 0 {name=p6 lab=iref}
C {devices/iopin.sym} -600 -60 0 0 {name=p7 lab=iout}
C {devices/iopin.sym} -600 -20 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -600 20 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPR L=2 W=1 nf=1 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {iref diode, 200 nA} 60 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPC L=2 W=1 nf=1 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=nb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=iref}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {copy to nfet diode} 360 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MND L=2 W=0.5 nf=1 mult=35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l9 lab=nb}
C {devices/lab_pin.sym} 320 280 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 280 250 0 0 {name=l11 lab=nb}
C {devices/lab_pin.sym} 320 250 0 0 {name=l12 lab=vss}
T {35 units, sets LSB} 360 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MNU L=2 W=0.5 nf=1 mult=37 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l13 lab=xb}
C {devices/lab_pin.sym} 620 280 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 580 250 0 0 {name=l15 lab=nb}
C {devices/lab_pin.sym} 620 250 0 0 {name=l16 lab=vss}
T {base current, 37 units} 660 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 50 0 0 {name=MSB L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 20 0 0 {name=l17 lab=iout}
C {devices/lab_pin.sym} 620 80 0 0 {name=l18 lab=xb}
C {devices/lab_pin.sym} 580 50 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 620 50 0 0 {name=l20 lab=vss}
T {always on, matches switches} 660 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MN0 L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l21 lab=x0}
C {devices/lab_pin.sym} 920 280 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 880 250 0 0 {name=l23 lab=nb}
C {devices/lab_pin.sym} 920 250 0 0 {name=l24 lab=vss}
T {bit 0, 1 unit} 960 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 50 0 0 {name=MS0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 20 0 0 {name=l25 lab=iout}
C {devices/lab_pin.sym} 920 80 0 0 {name=l26 lab=x0}
C {devices/lab_pin.sym} 880 50 0 0 {name=l27 lab=d0}
C {devices/lab_pin.sym} 920 50 0 0 {name=l28 lab=vss}
T {bit 0 switch} 960 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MN1 L=2 W=0.5 nf=1 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l29 lab=x1}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l31 lab=nb}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l32 lab=vss}
T {bit 1, 2 units} 1260 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 50 0 0 {name=MS1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 20 0 0 {name=l33 lab=iout}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l34 lab=x1}
C {devices/lab_pin.sym} 1180 50 0 0 {name=l35 lab=d1}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l36 lab=vss}
T {bit 1 switch} 1260 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MN2 L=2 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l37 lab=x2}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l39 lab=nb}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l40 lab=vss}
T {bit 2, 4 units} 1560 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 50 0 0 {name=MS2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 20 0 0 {name=l41 lab=iout}
C {devices/lab_pin.sym} 1520 80 0 0 {name=l42 lab=x2}
C {devices/lab_pin.sym} 1480 50 0 0 {name=l43 lab=d2}
C {devices/lab_pin.sym} 1520 50 0 0 {name=l44 lab=vss}
T {bit 2 switch} 1560 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=MN3 L=2 W=0.5 nf=1 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l45 lab=x3}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l47 lab=nb}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l48 lab=vss}
T {bit 3, 8 units} 1860 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 50 0 0 {name=MS3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 20 0 0 {name=l49 lab=iout}
C {devices/lab_pin.sym} 1820 80 0 0 {name=l50 lab=x3}
C {devices/lab_pin.sym} 1780 50 0 0 {name=l51 lab=d3}
C {devices/lab_pin.sym} 1820 50 0 0 {name=l52 lab=vss}
T {bit 3 switch} 1860 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 250 0 0 {name=MN4 L=2 W=0.5 nf=1 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l53 lab=x4}
C {devices/lab_pin.sym} 2120 280 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l55 lab=nb}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l56 lab=vss}
T {bit 4, 16 units} 2160 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 50 0 0 {name=MS4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 20 0 0 {name=l57 lab=iout}
C {devices/lab_pin.sym} 2120 80 0 0 {name=l58 lab=x4}
C {devices/lab_pin.sym} 2080 50 0 0 {name=l59 lab=d4}
C {devices/lab_pin.sym} 2120 50 0 0 {name=l60 lab=vss}
T {bit 4 switch} 2160 5 0 0 0.15 0.15 {}
