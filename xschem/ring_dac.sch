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
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPR1 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {iref diode, 200 nA, 2 units} 40 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -200 0 0 {name=MPR2 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -230 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 -170 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l7 lab=iref}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MPC1 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l11 lab=iref}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l12 lab=vdd}
T {copy to the nfet diode, 2 units} 440 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -200 0 0 {name=MPC2 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -230 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 580 -170 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 540 -200 0 0 {name=l15 lab=iref}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l16 lab=vdd}
T {diode} -300 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MD_1 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l17 lab=nb}
C {devices/lab_pin.sym} 20 130 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l19 lab=nb}
C {devices/lab_pin.sym} 20 100 0 0 {name=l20 lab=vss}
T {unit, W 1 L 4 for 5 % matching; 25 units set the LSB} 40 55 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 100 0 0 {name=MD_2 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 70 0 0 {name=l21 lab=nb}
C {devices/lab_pin.sym} 180 130 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 140 100 0 0 {name=l23 lab=nb}
C {devices/lab_pin.sym} 180 100 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 100 0 0 {name=MD_3 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 70 0 0 {name=l25 lab=nb}
C {devices/lab_pin.sym} 340 130 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 300 100 0 0 {name=l27 lab=nb}
C {devices/lab_pin.sym} 340 100 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 100 0 0 {name=MD_4 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 0 {name=l29 lab=nb}
C {devices/lab_pin.sym} 500 130 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 460 100 0 0 {name=l31 lab=nb}
C {devices/lab_pin.sym} 500 100 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 100 0 0 {name=MD_5 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 70 0 0 {name=l33 lab=nb}
C {devices/lab_pin.sym} 660 130 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 620 100 0 0 {name=l35 lab=nb}
C {devices/lab_pin.sym} 660 100 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MD_6 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l37 lab=nb}
C {devices/lab_pin.sym} 820 130 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 780 100 0 0 {name=l39 lab=nb}
C {devices/lab_pin.sym} 820 100 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 100 0 0 {name=MD_7 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 70 0 0 {name=l41 lab=nb}
C {devices/lab_pin.sym} 980 130 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 940 100 0 0 {name=l43 lab=nb}
C {devices/lab_pin.sym} 980 100 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 100 0 0 {name=MD_8 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 70 0 0 {name=l45 lab=nb}
C {devices/lab_pin.sym} 1140 130 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l47 lab=nb}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 100 0 0 {name=MD_9 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 70 0 0 {name=l49 lab=nb}
C {devices/lab_pin.sym} 1300 130 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l51 lab=nb}
C {devices/lab_pin.sym} 1300 100 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 100 0 0 {name=MD_10 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 70 0 0 {name=l53 lab=nb}
C {devices/lab_pin.sym} 1460 130 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l55 lab=nb}
C {devices/lab_pin.sym} 1460 100 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MD_11 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l57 lab=nb}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l59 lab=nb}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 100 0 0 {name=MD_12 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 70 0 0 {name=l61 lab=nb}
C {devices/lab_pin.sym} 1780 130 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1740 100 0 0 {name=l63 lab=nb}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 100 0 0 {name=MD_13 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 70 0 0 {name=l65 lab=nb}
C {devices/lab_pin.sym} 1940 130 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1900 100 0 0 {name=l67 lab=nb}
C {devices/lab_pin.sym} 1940 100 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 100 0 0 {name=MD_14 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 70 0 0 {name=l69 lab=nb}
C {devices/lab_pin.sym} 2100 130 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 2060 100 0 0 {name=l71 lab=nb}
C {devices/lab_pin.sym} 2100 100 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 100 0 0 {name=MD_15 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 70 0 0 {name=l73 lab=nb}
C {devices/lab_pin.sym} 2260 130 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l75 lab=nb}
C {devices/lab_pin.sym} 2260 100 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MD_16 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 0 0 {name=l77 lab=nb}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l79 lab=nb}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2560 100 0 0 {name=MD_17 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 70 0 0 {name=l81 lab=nb}
C {devices/lab_pin.sym} 2580 130 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 2540 100 0 0 {name=l83 lab=nb}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2720 100 0 0 {name=MD_18 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 70 0 0 {name=l85 lab=nb}
C {devices/lab_pin.sym} 2740 130 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 2700 100 0 0 {name=l87 lab=nb}
C {devices/lab_pin.sym} 2740 100 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2880 100 0 0 {name=MD_19 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 70 0 0 {name=l89 lab=nb}
C {devices/lab_pin.sym} 2900 130 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 2860 100 0 0 {name=l91 lab=nb}
C {devices/lab_pin.sym} 2900 100 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3040 100 0 0 {name=MD_20 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 70 0 0 {name=l93 lab=nb}
C {devices/lab_pin.sym} 3060 130 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l95 lab=nb}
C {devices/lab_pin.sym} 3060 100 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MD_21 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l97 lab=nb}
C {devices/lab_pin.sym} 20 250 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} -20 220 0 0 {name=l99 lab=nb}
C {devices/lab_pin.sym} 20 220 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 220 0 0 {name=MD_22 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 190 0 0 {name=l101 lab=nb}
C {devices/lab_pin.sym} 180 250 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 140 220 0 0 {name=l103 lab=nb}
C {devices/lab_pin.sym} 180 220 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=MD_23 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 190 0 0 {name=l105 lab=nb}
C {devices/lab_pin.sym} 340 250 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 300 220 0 0 {name=l107 lab=nb}
C {devices/lab_pin.sym} 340 220 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 220 0 0 {name=MD_24 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 190 0 0 {name=l109 lab=nb}
C {devices/lab_pin.sym} 500 250 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 460 220 0 0 {name=l111 lab=nb}
C {devices/lab_pin.sym} 500 220 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=MD_25 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 190 0 0 {name=l113 lab=nb}
C {devices/lab_pin.sym} 660 250 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 620 220 0 0 {name=l115 lab=nb}
C {devices/lab_pin.sym} 660 220 0 0 {name=l116 lab=vss}
T {base} -300 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MU_1 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l137 lab=nu}
C {devices/lab_pin.sym} 20 470 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} -20 440 0 0 {name=l139 lab=nb}
C {devices/lab_pin.sym} 20 440 0 0 {name=l140 lab=vss}
T {25 units, base current} 40 395 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 440 0 0 {name=MU_2 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 410 0 0 {name=l141 lab=nu}
C {devices/lab_pin.sym} 180 470 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 140 440 0 0 {name=l143 lab=nb}
C {devices/lab_pin.sym} 180 440 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 440 0 0 {name=MU_3 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 410 0 0 {name=l145 lab=nu}
C {devices/lab_pin.sym} 340 470 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 300 440 0 0 {name=l147 lab=nb}
C {devices/lab_pin.sym} 340 440 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 440 0 0 {name=MU_4 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 410 0 0 {name=l149 lab=nu}
C {devices/lab_pin.sym} 500 470 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 460 440 0 0 {name=l151 lab=nb}
C {devices/lab_pin.sym} 500 440 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 440 0 0 {name=MU_5 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 410 0 0 {name=l153 lab=nu}
C {devices/lab_pin.sym} 660 470 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 620 440 0 0 {name=l155 lab=nb}
C {devices/lab_pin.sym} 660 440 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 440 0 0 {name=MU_6 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 410 0 0 {name=l157 lab=nu}
C {devices/lab_pin.sym} 820 470 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 780 440 0 0 {name=l159 lab=nb}
C {devices/lab_pin.sym} 820 440 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 440 0 0 {name=MU_7 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 410 0 0 {name=l161 lab=nu}
C {devices/lab_pin.sym} 980 470 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 940 440 0 0 {name=l163 lab=nb}
C {devices/lab_pin.sym} 980 440 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 440 0 0 {name=MU_8 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 410 0 0 {name=l165 lab=nu}
C {devices/lab_pin.sym} 1140 470 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 1100 440 0 0 {name=l167 lab=nb}
C {devices/lab_pin.sym} 1140 440 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 440 0 0 {name=MU_9 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 410 0 0 {name=l169 lab=nu}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l171 lab=nb}
C {devices/lab_pin.sym} 1300 440 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 440 0 0 {name=MU_10 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 410 0 0 {name=l173 lab=nu}
C {devices/lab_pin.sym} 1460 470 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l175 lab=nb}
C {devices/lab_pin.sym} 1460 440 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=MU_11 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 410 0 0 {name=l177 lab=nu}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l179 lab=nb}
C {devices/lab_pin.sym} 1620 440 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 440 0 0 {name=MU_12 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 410 0 0 {name=l181 lab=nu}
C {devices/lab_pin.sym} 1780 470 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 1740 440 0 0 {name=l183 lab=nb}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 440 0 0 {name=MU_13 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 410 0 0 {name=l185 lab=nu}
C {devices/lab_pin.sym} 1940 470 0 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 1900 440 0 0 {name=l187 lab=nb}
C {devices/lab_pin.sym} 1940 440 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 440 0 0 {name=MU_14 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 410 0 0 {name=l189 lab=nu}
C {devices/lab_pin.sym} 2100 470 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 2060 440 0 0 {name=l191 lab=nb}
C {devices/lab_pin.sym} 2100 440 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 440 0 0 {name=MU_15 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 410 0 0 {name=l193 lab=nu}
C {devices/lab_pin.sym} 2260 470 0 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 2220 440 0 0 {name=l195 lab=nb}
C {devices/lab_pin.sym} 2260 440 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 440 0 0 {name=MU_16 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 410 0 0 {name=l197 lab=nu}
C {devices/lab_pin.sym} 2420 470 0 0 {name=l198 lab=vss}
C {devices/lab_pin.sym} 2380 440 0 0 {name=l199 lab=nb}
C {devices/lab_pin.sym} 2420 440 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2560 440 0 0 {name=MU_17 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 410 0 0 {name=l201 lab=nu}
C {devices/lab_pin.sym} 2580 470 0 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 2540 440 0 0 {name=l203 lab=nb}
C {devices/lab_pin.sym} 2580 440 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2720 440 0 0 {name=MU_18 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 410 0 0 {name=l205 lab=nu}
C {devices/lab_pin.sym} 2740 470 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 2700 440 0 0 {name=l207 lab=nb}
C {devices/lab_pin.sym} 2740 440 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2880 440 0 0 {name=MU_19 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 410 0 0 {name=l209 lab=nu}
C {devices/lab_pin.sym} 2900 470 0 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 2860 440 0 0 {name=l211 lab=nb}
C {devices/lab_pin.sym} 2900 440 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3040 440 0 0 {name=MU_20 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 410 0 0 {name=l213 lab=nu}
C {devices/lab_pin.sym} 3060 470 0 0 {name=l214 lab=vss}
C {devices/lab_pin.sym} 3020 440 0 0 {name=l215 lab=nb}
C {devices/lab_pin.sym} 3060 440 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MU_21 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l217 lab=nu}
C {devices/lab_pin.sym} 20 590 0 0 {name=l218 lab=vss}
C {devices/lab_pin.sym} -20 560 0 0 {name=l219 lab=nb}
C {devices/lab_pin.sym} 20 560 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 560 0 0 {name=MU_22 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 530 0 0 {name=l221 lab=nu}
C {devices/lab_pin.sym} 180 590 0 0 {name=l222 lab=vss}
C {devices/lab_pin.sym} 140 560 0 0 {name=l223 lab=nb}
C {devices/lab_pin.sym} 180 560 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 560 0 0 {name=MU_23 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 530 0 0 {name=l225 lab=nu}
C {devices/lab_pin.sym} 340 590 0 0 {name=l226 lab=vss}
C {devices/lab_pin.sym} 300 560 0 0 {name=l227 lab=nb}
C {devices/lab_pin.sym} 340 560 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 560 0 0 {name=MU_24 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 530 0 0 {name=l229 lab=nu}
C {devices/lab_pin.sym} 500 590 0 0 {name=l230 lab=vss}
C {devices/lab_pin.sym} 460 560 0 0 {name=l231 lab=nb}
C {devices/lab_pin.sym} 500 560 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 560 0 0 {name=MU_25 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 530 0 0 {name=l233 lab=nu}
C {devices/lab_pin.sym} 660 590 0 0 {name=l234 lab=vss}
C {devices/lab_pin.sym} 620 560 0 0 {name=l235 lab=nb}
C {devices/lab_pin.sym} 660 560 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 680 0 0 {name=MSB L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 650 0 0 {name=l237 lab=iout}
C {devices/lab_pin.sym} 3420 710 0 0 {name=l238 lab=nu}
C {devices/lab_pin.sym} 3380 680 0 0 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 3420 680 0 0 {name=l240 lab=vss}
T {always on, matches the bit switches} 3440 635 0 0 0.15 0.15 {}
T {bit 0} -300 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M0_1 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l241 lab=x0}
C {devices/lab_pin.sym} 20 810 0 0 {name=l242 lab=vss}
C {devices/lab_pin.sym} -20 780 0 0 {name=l243 lab=nb}
C {devices/lab_pin.sym} 20 780 0 0 {name=l244 lab=vss}
T {bit 0, 1 unit} 40 735 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 780 0 0 {name=MS0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 750 0 0 {name=l245 lab=iout}
C {devices/lab_pin.sym} 3420 810 0 0 {name=l246 lab=x0}
C {devices/lab_pin.sym} 3380 780 0 0 {name=l247 lab=d0}
C {devices/lab_pin.sym} 3420 780 0 0 {name=l248 lab=vss}
T {bit 0 switch} 3440 735 0 0 0.15 0.15 {}
T {bit 1} -300 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M1_1 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l249 lab=x1}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l250 lab=vss}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l251 lab=nb}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l252 lab=vss}
T {bit 1, 2 units} 40 955 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 1000 0 0 {name=M1_2 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 970 0 0 {name=l253 lab=x1}
C {devices/lab_pin.sym} 180 1030 0 0 {name=l254 lab=vss}
C {devices/lab_pin.sym} 140 1000 0 0 {name=l255 lab=nb}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1000 0 0 {name=MS1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 970 0 0 {name=l257 lab=iout}
C {devices/lab_pin.sym} 3420 1030 0 0 {name=l258 lab=x1}
C {devices/lab_pin.sym} 3380 1000 0 0 {name=l259 lab=d1}
C {devices/lab_pin.sym} 3420 1000 0 0 {name=l260 lab=vss}
T {bit 1 switch} 3440 955 0 0 0.15 0.15 {}
T {bit 2} -300 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1220 0 0 {name=M2_1 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1190 0 0 {name=l261 lab=x2}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l262 lab=vss}
C {devices/lab_pin.sym} -20 1220 0 0 {name=l263 lab=nb}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l264 lab=vss}
T {bit 2, 4 units} 40 1175 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 1220 0 0 {name=M2_2 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1190 0 0 {name=l265 lab=x2}
C {devices/lab_pin.sym} 180 1250 0 0 {name=l266 lab=vss}
C {devices/lab_pin.sym} 140 1220 0 0 {name=l267 lab=nb}
C {devices/lab_pin.sym} 180 1220 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 1220 0 0 {name=M2_3 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1190 0 0 {name=l269 lab=x2}
C {devices/lab_pin.sym} 340 1250 0 0 {name=l270 lab=vss}
C {devices/lab_pin.sym} 300 1220 0 0 {name=l271 lab=nb}
C {devices/lab_pin.sym} 340 1220 0 0 {name=l272 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 1220 0 0 {name=M2_4 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1190 0 0 {name=l273 lab=x2}
C {devices/lab_pin.sym} 500 1250 0 0 {name=l274 lab=vss}
C {devices/lab_pin.sym} 460 1220 0 0 {name=l275 lab=nb}
C {devices/lab_pin.sym} 500 1220 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1220 0 0 {name=MS2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1190 0 0 {name=l277 lab=iout}
C {devices/lab_pin.sym} 3420 1250 0 0 {name=l278 lab=x2}
C {devices/lab_pin.sym} 3380 1220 0 0 {name=l279 lab=d2}
C {devices/lab_pin.sym} 3420 1220 0 0 {name=l280 lab=vss}
T {bit 2 switch} 3440 1175 0 0 0.15 0.15 {}
T {bit 3} -300 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=M3_1 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l281 lab=x3}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l282 lab=vss}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l283 lab=nb}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l284 lab=vss}
T {bit 3, 8 units} 40 1395 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 1440 0 0 {name=M3_2 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1410 0 0 {name=l285 lab=x3}
C {devices/lab_pin.sym} 180 1470 0 0 {name=l286 lab=vss}
C {devices/lab_pin.sym} 140 1440 0 0 {name=l287 lab=nb}
C {devices/lab_pin.sym} 180 1440 0 0 {name=l288 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 1440 0 0 {name=M3_3 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1410 0 0 {name=l289 lab=x3}
C {devices/lab_pin.sym} 340 1470 0 0 {name=l290 lab=vss}
C {devices/lab_pin.sym} 300 1440 0 0 {name=l291 lab=nb}
C {devices/lab_pin.sym} 340 1440 0 0 {name=l292 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 1440 0 0 {name=M3_4 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1410 0 0 {name=l293 lab=x3}
C {devices/lab_pin.sym} 500 1470 0 0 {name=l294 lab=vss}
C {devices/lab_pin.sym} 460 1440 0 0 {name=l295 lab=nb}
C {devices/lab_pin.sym} 500 1440 0 0 {name=l296 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1440 0 0 {name=M3_5 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1410 0 0 {name=l297 lab=x3}
C {devices/lab_pin.sym} 660 1470 0 0 {name=l298 lab=vss}
C {devices/lab_pin.sym} 620 1440 0 0 {name=l299 lab=nb}
C {devices/lab_pin.sym} 660 1440 0 0 {name=l300 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1440 0 0 {name=M3_6 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1410 0 0 {name=l301 lab=x3}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l302 lab=vss}
C {devices/lab_pin.sym} 780 1440 0 0 {name=l303 lab=nb}
C {devices/lab_pin.sym} 820 1440 0 0 {name=l304 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1440 0 0 {name=M3_7 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1410 0 0 {name=l305 lab=x3}
C {devices/lab_pin.sym} 980 1470 0 0 {name=l306 lab=vss}
C {devices/lab_pin.sym} 940 1440 0 0 {name=l307 lab=nb}
C {devices/lab_pin.sym} 980 1440 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1440 0 0 {name=M3_8 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1410 0 0 {name=l309 lab=x3}
C {devices/lab_pin.sym} 1140 1470 0 0 {name=l310 lab=vss}
C {devices/lab_pin.sym} 1100 1440 0 0 {name=l311 lab=nb}
C {devices/lab_pin.sym} 1140 1440 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1440 0 0 {name=MS3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1410 0 0 {name=l313 lab=iout}
C {devices/lab_pin.sym} 3420 1470 0 0 {name=l314 lab=x3}
C {devices/lab_pin.sym} 3380 1440 0 0 {name=l315 lab=d3}
C {devices/lab_pin.sym} 3420 1440 0 0 {name=l316 lab=vss}
T {bit 3 switch} 3440 1395 0 0 0.15 0.15 {}
T {bit 4} -300 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1660 0 0 {name=M4_1 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l317 lab=x4}
C {devices/lab_pin.sym} 20 1690 0 0 {name=l318 lab=vss}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l319 lab=nb}
C {devices/lab_pin.sym} 20 1660 0 0 {name=l320 lab=vss}
T {bit 4, 16 units} 40 1615 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 1660 0 0 {name=M4_2 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1630 0 0 {name=l321 lab=x4}
C {devices/lab_pin.sym} 180 1690 0 0 {name=l322 lab=vss}
C {devices/lab_pin.sym} 140 1660 0 0 {name=l323 lab=nb}
C {devices/lab_pin.sym} 180 1660 0 0 {name=l324 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 1660 0 0 {name=M4_3 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1630 0 0 {name=l325 lab=x4}
C {devices/lab_pin.sym} 340 1690 0 0 {name=l326 lab=vss}
C {devices/lab_pin.sym} 300 1660 0 0 {name=l327 lab=nb}
C {devices/lab_pin.sym} 340 1660 0 0 {name=l328 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 1660 0 0 {name=M4_4 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1630 0 0 {name=l329 lab=x4}
C {devices/lab_pin.sym} 500 1690 0 0 {name=l330 lab=vss}
C {devices/lab_pin.sym} 460 1660 0 0 {name=l331 lab=nb}
C {devices/lab_pin.sym} 500 1660 0 0 {name=l332 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1660 0 0 {name=M4_5 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1630 0 0 {name=l333 lab=x4}
C {devices/lab_pin.sym} 660 1690 0 0 {name=l334 lab=vss}
C {devices/lab_pin.sym} 620 1660 0 0 {name=l335 lab=nb}
C {devices/lab_pin.sym} 660 1660 0 0 {name=l336 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1660 0 0 {name=M4_6 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l337 lab=x4}
C {devices/lab_pin.sym} 820 1690 0 0 {name=l338 lab=vss}
C {devices/lab_pin.sym} 780 1660 0 0 {name=l339 lab=nb}
C {devices/lab_pin.sym} 820 1660 0 0 {name=l340 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1660 0 0 {name=M4_7 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1630 0 0 {name=l341 lab=x4}
C {devices/lab_pin.sym} 980 1690 0 0 {name=l342 lab=vss}
C {devices/lab_pin.sym} 940 1660 0 0 {name=l343 lab=nb}
C {devices/lab_pin.sym} 980 1660 0 0 {name=l344 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1660 0 0 {name=M4_8 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1630 0 0 {name=l345 lab=x4}
C {devices/lab_pin.sym} 1140 1690 0 0 {name=l346 lab=vss}
C {devices/lab_pin.sym} 1100 1660 0 0 {name=l347 lab=nb}
C {devices/lab_pin.sym} 1140 1660 0 0 {name=l348 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1660 0 0 {name=M4_9 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1630 0 0 {name=l349 lab=x4}
C {devices/lab_pin.sym} 1300 1690 0 0 {name=l350 lab=vss}
C {devices/lab_pin.sym} 1260 1660 0 0 {name=l351 lab=nb}
C {devices/lab_pin.sym} 1300 1660 0 0 {name=l352 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1660 0 0 {name=M4_10 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1630 0 0 {name=l353 lab=x4}
C {devices/lab_pin.sym} 1460 1690 0 0 {name=l354 lab=vss}
C {devices/lab_pin.sym} 1420 1660 0 0 {name=l355 lab=nb}
C {devices/lab_pin.sym} 1460 1660 0 0 {name=l356 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1660 0 0 {name=M4_11 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l357 lab=x4}
C {devices/lab_pin.sym} 1620 1690 0 0 {name=l358 lab=vss}
C {devices/lab_pin.sym} 1580 1660 0 0 {name=l359 lab=nb}
C {devices/lab_pin.sym} 1620 1660 0 0 {name=l360 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1660 0 0 {name=M4_12 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1630 0 0 {name=l361 lab=x4}
C {devices/lab_pin.sym} 1780 1690 0 0 {name=l362 lab=vss}
C {devices/lab_pin.sym} 1740 1660 0 0 {name=l363 lab=nb}
C {devices/lab_pin.sym} 1780 1660 0 0 {name=l364 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1660 0 0 {name=M4_13 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1630 0 0 {name=l365 lab=x4}
C {devices/lab_pin.sym} 1940 1690 0 0 {name=l366 lab=vss}
C {devices/lab_pin.sym} 1900 1660 0 0 {name=l367 lab=nb}
C {devices/lab_pin.sym} 1940 1660 0 0 {name=l368 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1660 0 0 {name=M4_14 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1630 0 0 {name=l369 lab=x4}
C {devices/lab_pin.sym} 2100 1690 0 0 {name=l370 lab=vss}
C {devices/lab_pin.sym} 2060 1660 0 0 {name=l371 lab=nb}
C {devices/lab_pin.sym} 2100 1660 0 0 {name=l372 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1660 0 0 {name=M4_15 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1630 0 0 {name=l373 lab=x4}
C {devices/lab_pin.sym} 2260 1690 0 0 {name=l374 lab=vss}
C {devices/lab_pin.sym} 2220 1660 0 0 {name=l375 lab=nb}
C {devices/lab_pin.sym} 2260 1660 0 0 {name=l376 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1660 0 0 {name=M4_16 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1630 0 0 {name=l377 lab=x4}
C {devices/lab_pin.sym} 2420 1690 0 0 {name=l378 lab=vss}
C {devices/lab_pin.sym} 2380 1660 0 0 {name=l379 lab=nb}
C {devices/lab_pin.sym} 2420 1660 0 0 {name=l380 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1660 0 0 {name=MS4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1630 0 0 {name=l381 lab=iout}
C {devices/lab_pin.sym} 3420 1690 0 0 {name=l382 lab=x4}
C {devices/lab_pin.sym} 3380 1660 0 0 {name=l383 lab=d4}
C {devices/lab_pin.sym} 3420 1660 0 0 {name=l384 lab=vss}
T {bit 4 switch} 3440 1615 0 0 0.15 0.15 {}
