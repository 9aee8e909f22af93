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
T {reference} -300 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPR L=4 W=1 nf=1 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {iref diode, 300 nA, 2 units of W 1 L 4, small gate for a fast start} 40 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MPC L=4 W=1 nf=1 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l6 lab=nb}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l7 lab=iref}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l8 lab=vdd}
T {copy to the nfet diode, 2 units as the diode} 640 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MD L=4 W=1 nf=1 mult=25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l9 lab=nb}
C {devices/lab_pin.sym} 20 130 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l11 lab=nb}
C {devices/lab_pin.sym} 20 100 0 0 {name=l12 lab=vss}
T {diode, 25 units of W 1 L 4, 12 nA a unit in weak inversion} 40 55 0 0 0.15 0.15 {}
T {base} -300 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MU L=4 W=1 nf=1 mult=25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l13 lab=nu}
C {devices/lab_pin.sym} 20 350 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 320 0 0 {name=l15 lab=nb}
C {devices/lab_pin.sym} 20 320 0 0 {name=l16 lab=vss}
T {base current, 25 units as the diode} 40 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=MSB L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 0 {name=l17 lab=iout}
C {devices/lab_pin.sym} 620 350 0 0 {name=l18 lab=nu}
C {devices/lab_pin.sym} 580 320 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 620 320 0 0 {name=l20 lab=vss}
T {always on, matches the bit switches} 640 275 0 0 0.15 0.15 {}
T {bit 0} -300 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=M0 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l21 lab=x0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} -20 540 0 0 {name=l23 lab=nb}
C {devices/lab_pin.sym} 20 540 0 0 {name=l24 lab=vss}
T {bit 0, 1 unit} 40 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 540 0 0 {name=MS0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 510 0 0 {name=l25 lab=iout}
C {devices/lab_pin.sym} 620 570 0 0 {name=l26 lab=x0}
C {devices/lab_pin.sym} 580 540 0 0 {name=l27 lab=d0}
C {devices/lab_pin.sym} 620 540 0 0 {name=l28 lab=vss}
T {bit 0 switch} 640 495 0 0 0.15 0.15 {}
T {bit 1} -300 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=M1 L=4 W=1 nf=1 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 0 {name=l29 lab=x1}
C {devices/lab_pin.sym} 20 790 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} -20 760 0 0 {name=l31 lab=nb}
C {devices/lab_pin.sym} 20 760 0 0 {name=l32 lab=vss}
T {bit 1, 2 units} 40 715 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 760 0 0 {name=MS1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 730 0 0 {name=l33 lab=iout}
C {devices/lab_pin.sym} 620 790 0 0 {name=l34 lab=x1}
C {devices/lab_pin.sym} 580 760 0 0 {name=l35 lab=d1}
C {devices/lab_pin.sym} 620 760 0 0 {name=l36 lab=vss}
T {bit 1 switch} 640 715 0 0 0.15 0.15 {}
T {bit 2} -300 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=M2 L=4 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 950 0 0 {name=l37 lab=x2}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} -20 980 0 0 {name=l39 lab=nb}
C {devices/lab_pin.sym} 20 980 0 0 {name=l40 lab=vss}
T {bit 2, 4 units} 40 935 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 980 0 0 {name=MS2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 950 0 0 {name=l41 lab=iout}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l42 lab=x2}
C {devices/lab_pin.sym} 580 980 0 0 {name=l43 lab=d2}
C {devices/lab_pin.sym} 620 980 0 0 {name=l44 lab=vss}
T {bit 2 switch} 640 935 0 0 0.15 0.15 {}
T {bit 3} -300 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M3 L=4 W=1 nf=1 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l45 lab=x3}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l47 lab=nb}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l48 lab=vss}
T {bit 3, 8 units} 40 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MS3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l49 lab=iout}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l50 lab=x3}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l51 lab=d3}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l52 lab=vss}
T {bit 3 switch} 640 1155 0 0 0.15 0.15 {}
T {bit 4} -300 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1420 0 0 {name=M4 L=4 W=1 nf=1 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l53 lab=x4}
C {devices/lab_pin.sym} 20 1450 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} -20 1420 0 0 {name=l55 lab=nb}
C {devices/lab_pin.sym} 20 1420 0 0 {name=l56 lab=vss}
T {bit 4, 16 units} 40 1375 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1420 0 0 {name=MS4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1390 0 0 {name=l57 lab=iout}
C {devices/lab_pin.sym} 620 1450 0 0 {name=l58 lab=x4}
C {devices/lab_pin.sym} 580 1420 0 0 {name=l59 lab=d4}
C {devices/lab_pin.sym} 620 1420 0 0 {name=l60 lab=vss}
T {bit 4 switch} 640 1375 0 0 0.15 0.15 {}
