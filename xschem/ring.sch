v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring.sch  current-starved 7-stage ring oscillator} -600 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -600 -260 0 0 {name=p2 lab=ibp}
C {devices/ipin.sym} -600 -220 0 0 {name=p3 lab=ibn}
C {devices/opin.sym} -600 -180 0 0 {name=p4 lab=r1}
C {devices/opin.sym} -600 -140 0 0 {name=p5 lab=r2}
C {devices/opin.sym} -600 -100 0 0 {name=p6 lab=r3}
C {devices/opin.sym} -600 -60 0 0 {name=p7 lab=r4}
C {devices/opin.sym} -600 -20 0 0 {name=p8 lab=r5}
C {devices/opin.sym} -600 20 0 0 {name=p9 lab=r6}
C {devices/opin.sym} -600 60 0 0 {name=p10 lab=r7}
C {devices/opin.sym} -600 100 0 0 {name=p11 lab=ring_clk}
C {devices/iopin.sym} -600 140 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -600 180 0 0 {name=p13 lab=vss}
T {stage 1} -40 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPS1 L=1 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l2 lab=ps1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=ibp}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {starve, 4 bias units} 60 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MPA1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l5 lab=ps1}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l6 lab=r1}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l7 lab=r7}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l8 lab=vdd}
T {switch, short for speed} 60 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MNA1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 0 {name=l9 lab=r1}
C {devices/lab_pin.sym} 20 110 0 0 {name=l10 lab=nm1}
C {devices/lab_pin.sym} -20 80 0 0 {name=l11 lab=r7}
C {devices/lab_pin.sym} 20 80 0 0 {name=l12 lab=vss}
T {switch, short for speed} 60 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNS1 L=1 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l13 lab=ns1}
C {devices/lab_pin.sym} 20 350 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 320 0 0 {name=l15 lab=ibn}
C {devices/lab_pin.sym} 20 320 0 0 {name=l16 lab=vss}
T {starve, 4 bias units} 60 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -80 0 0 {name=MPB1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -110 0 0 {name=l17 lab=ps1}
C {devices/lab_pin.sym} 270 -50 0 0 {name=l18 lab=r1}
C {devices/lab_pin.sym} 230 -80 0 0 {name=l19 lab=en}
C {devices/lab_pin.sym} 270 -80 0 0 {name=l20 lab=vdd}
T {en low holds r1 high} 310 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 200 0 0 {name=MNB1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 170 0 0 {name=l21 lab=nm1}
C {devices/lab_pin.sym} 270 230 0 0 {name=l22 lab=ns1}
C {devices/lab_pin.sym} 230 200 0 0 {name=l23 lab=en}
C {devices/lab_pin.sym} 270 200 0 0 {name=l24 lab=vss}
T {series with r7 switch} 310 155 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 450 0 0 {name=MPD1 L=0.19 W=2.3 nf=1 mult=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 420 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 270 480 0 0 {name=l28 lab=cb1}
C {devices/lab_pin.sym} 230 450 0 0 {name=l29 lab=r1}
C {devices/lab_pin.sym} 270 450 0 0 {name=l30 lab=vdd}
T {same as latch input} 310 405 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 550 0 0 {name=MND1 L=0.19 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 520 0 0 {name=l31 lab=cb1}
C {devices/lab_pin.sym} 270 580 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 230 550 0 0 {name=l33 lab=r1}
C {devices/lab_pin.sym} 270 550 0 0 {name=l34 lab=vss}
T {same as latch input} 310 505 0 0 0.15 0.15 {}
T {stage 2} 660 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MPS2 L=1 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l36 lab=ps2}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l37 lab=ibp}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l38 lab=vdd}
T {starve, 4 bias units} 760 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -80 0 0 {name=MPA2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -110 0 0 {name=l39 lab=ps2}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l40 lab=r2}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l41 lab=r1}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l42 lab=vdd}
T {switch, short for speed} 760 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=MNA2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 50 0 0 {name=l43 lab=r2}
C {devices/lab_pin.sym} 720 110 0 0 {name=l44 lab=ns2}
C {devices/lab_pin.sym} 680 80 0 0 {name=l45 lab=r1}
C {devices/lab_pin.sym} 720 80 0 0 {name=l46 lab=vss}
T {switch, short for speed} 760 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=MNS2 L=1 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 290 0 0 {name=l47 lab=ns2}
C {devices/lab_pin.sym} 720 350 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 680 320 0 0 {name=l49 lab=ibn}
C {devices/lab_pin.sym} 720 320 0 0 {name=l50 lab=vss}
T {starve, 4 bias units} 760 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 450 0 0 {name=MPD2 L=0.19 W=2.3 nf=1 mult=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 420 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 970 480 0 0 {name=l54 lab=dm2}
C {devices/lab_pin.sym} 930 450 0 0 {name=l55 lab=r2}
C {devices/lab_pin.sym} 970 450 0 0 {name=l56 lab=vdd}
T {dummy, same as latch input} 1010 405 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 550 0 0 {name=MND2 L=0.19 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 520 0 0 {name=l57 lab=dm2}
C {devices/lab_pin.sym} 970 580 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 930 550 0 0 {name=l59 lab=r2}
C {devices/lab_pin.sym} 970 550 0 0 {name=l60 lab=vss}
T {dummy, same as latch input} 1010 505 0 0 0.15 0.15 {}
T {stage 3} 1360 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MPS3 L=1 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l62 lab=ps3}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l63 lab=ibp}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l64 lab=vdd}
T {starve, 4 bias units} 1460 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -80 0 0 {name=MPA3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -110 0 0 {name=l65 lab=ps3}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l66 lab=r3}
C {devices/lab_pin.sym} 1380 -80 0 0 {name=l67 lab=r2}
C {devices/lab_pin.sym} 1420 -80 0 0 {name=l68 lab=vdd}
T {switch, short for speed} 1460 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=MNA3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l69 lab=r3}
C {devices/lab_pin.sym} 1420 110 0 0 {name=l70 lab=ns3}
C {devices/lab_pin.sym} 1380 80 0 0 {name=l71 lab=r2}
C {devices/lab_pin.sym} 1420 80 0 0 {name=l72 lab=vss}
T {switch, short for speed} 1460 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=MNS3 L=1 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l73 lab=ns3}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l75 lab=ibn}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l76 lab=vss}
T {starve, 4 bias units} 1460 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1650 450 0 0 {name=MPD3 L=0.19 W=2.3 nf=1 mult=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 420 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1670 480 0 0 {name=l80 lab=dm3}
C {devices/lab_pin.sym} 1630 450 0 0 {name=l81 lab=r3}
C {devices/lab_pin.sym} 1670 450 0 0 {name=l82 lab=vdd}
T {dummy, same as latch input} 1710 405 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 550 0 0 {name=MND3 L=0.19 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 520 0 0 {name=l83 lab=dm3}
C {devices/lab_pin.sym} 1670 580 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 1630 550 0 0 {name=l85 lab=r3}
C {devices/lab_pin.sym} 1670 550 0 0 {name=l86 lab=vss}
T {dummy, same as latch input} 1710 505 0 0 0.15 0.15 {}
T {stage 4} 2060 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MPS4 L=1 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2120 -170 0 0 {name=l88 lab=ps4}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l89 lab=ibp}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l90 lab=vdd}
T {starve, 4 bias units} 2160 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -80 0 0 {name=MPA4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -110 0 0 {name=l91 lab=ps4}
C {devices/lab_pin.sym} 2120 -50 0 0 {name=l92 lab=r4}
C {devices/lab_pin.sym} 2080 -80 0 0 {name=l93 lab=r3}
C {devices/lab_pin.sym} 2120 -80 0 0 {name=l94 lab=vdd}
T {switch, short for speed} 2160 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 80 0 0 {name=MNA4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 50 0 0 {name=l95 lab=r4}
C {devices/lab_pin.sym} 2120 110 0 0 {name=l96 lab=ns4}
C {devices/lab_pin.sym} 2080 80 0 0 {name=l97 lab=r3}
C {devices/lab_pin.sym} 2120 80 0 0 {name=l98 lab=vss}
T {switch, short for speed} 2160 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 320 0 0 {name=MNS4 L=1 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l99 lab=ns4}
C {devices/lab_pin.sym} 2120 350 0 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 2080 320 0 0 {name=l101 lab=ibn}
C {devices/lab_pin.sym} 2120 320 0 0 {name=l102 lab=vss}
T {starve, 4 bias units} 2160 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2350 450 0 0 {name=MPD4 L=0.19 W=2.3 nf=1 mult=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2370 420 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2370 480 0 0 {name=l106 lab=dm4}
C {devices/lab_pin.sym} 2330 450 0 0 {name=l107 lab=r4}
C {devices/lab_pin.sym} 2370 450 0 0 {name=l108 lab=vdd}
T {dummy, same as latch input} 2410 405 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2350 550 0 0 {name=MND4 L=0.19 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2370 520 0 0 {name=l109 lab=dm4}
C {devices/lab_pin.sym} 2370 580 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 2330 550 0 0 {name=l111 lab=r4}
C {devices/lab_pin.sym} 2370 550 0 0 {name=l112 lab=vss}
T {dummy, same as latch input} 2410 505 0 0 0.15 0.15 {}
T {stage 5} 2760 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=MPS5 L=1 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -230 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 2820 -170 0 0 {name=l114 lab=ps5}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l115 lab=ibp}
C {devices/lab_pin.sym} 2820 -200 0 0 {name=l116 lab=vdd}
T {starve, 4 bias units} 2860 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -80 0 0 {name=MPA5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -110 0 0 {name=l117 lab=ps5}
C {devices/lab_pin.sym} 2820 -50 0 0 {name=l118 lab=r5}
C {devices/lab_pin.sym} 2780 -80 0 0 {name=l119 lab=r4}
C {devices/lab_pin.sym} 2820 -80 0 0 {name=l120 lab=vdd}
T {switch, short for speed} 2860 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 80 0 0 {name=MNA5 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 50 0 0 {name=l121 lab=r5}
C {devices/lab_pin.sym} 2820 110 0 0 {name=l122 lab=ns5}
C {devices/lab_pin.sym} 2780 80 0 0 {name=l123 lab=r4}
C {devices/lab_pin.sym} 2820 80 0 0 {name=l124 lab=vss}
T {switch, short for speed} 2860 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 320 0 0 {name=MNS5 L=1 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 290 0 0 {name=l125 lab=ns5}
C {devices/lab_pin.sym} 2820 350 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 2780 320 0 0 {name=l127 lab=ibn}
C {devices/lab_pin.sym} 2820 320 0 0 {name=l128 lab=vss}
T {starve, 4 bias units} 2860 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3050 450 0 0 {name=MPD5 L=0.19 W=2.3 nf=1 mult=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3070 420 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 3070 480 0 0 {name=l132 lab=dm5}
C {devices/lab_pin.sym} 3030 450 0 0 {name=l133 lab=r5}
C {devices/lab_pin.sym} 3070 450 0 0 {name=l134 lab=vdd}
T {dummy, same as latch input} 3110 405 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3050 550 0 0 {name=MND5 L=0.19 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3070 520 0 0 {name=l135 lab=dm5}
C {devices/lab_pin.sym} 3070 580 0 0 {name=l136 lab=vss}
C {devices/lab_pin.sym} 3030 550 0 0 {name=l137 lab=r5}
C {devices/lab_pin.sym} 3070 550 0 0 {name=l138 lab=vss}
T {dummy, same as latch input} 3110 505 0 0 0.15 0.15 {}
T {stage 6} 3460 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -200 0 0 {name=MPS6 L=1 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -230 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 3520 -170 0 0 {name=l140 lab=ps6}
C {devices/lab_pin.sym} 3480 -200 0 0 {name=l141 lab=ibp}
C {devices/lab_pin.sym} 3520 -200 0 0 {name=l142 lab=vdd}
T {starve, 4 bias units} 3560 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -80 0 0 {name=MPA6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -110 0 0 {name=l143 lab=ps6}
C {devices/lab_pin.sym} 3520 -50 0 0 {name=l144 lab=r6}
C {devices/lab_pin.sym} 3480 -80 0 0 {name=l145 lab=r5}
C {devices/lab_pin.sym} 3520 -80 0 0 {name=l146 lab=vdd}
T {switch, short for speed} 3560 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 80 0 0 {name=MNA6 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 50 0 0 {name=l147 lab=r6}
C {devices/lab_pin.sym} 3520 110 0 0 {name=l148 lab=ns6}
C {devices/lab_pin.sym} 3480 80 0 0 {name=l149 lab=r5}
C {devices/lab_pin.sym} 3520 80 0 0 {name=l150 lab=vss}
T {switch, short for speed} 3560 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 320 0 0 {name=MNS6 L=1 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 290 0 0 {name=l151 lab=ns6}
C {devices/lab_pin.sym} 3520 350 0 0 {name=l152 lab=vss}
C {devices/lab_pin.sym} 3480 320 0 0 {name=l153 lab=ibn}
C {devices/lab_pin.sym} 3520 320 0 0 {name=l154 lab=vss}
T {starve, 4 bias units} 3560 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3750 450 0 0 {name=MPD6 L=0.19 W=2.3 nf=1 mult=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3770 420 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 3770 480 0 0 {name=l158 lab=dm6}
C {devices/lab_pin.sym} 3730 450 0 0 {name=l159 lab=r6}
C {devices/lab_pin.sym} 3770 450 0 0 {name=l160 lab=vdd}
T {dummy, same as latch input} 3810 405 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3750 550 0 0 {name=MND6 L=0.19 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3770 520 0 0 {name=l161 lab=dm6}
C {devices/lab_pin.sym} 3770 580 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 3730 550 0 0 {name=l163 lab=r6}
C {devices/lab_pin.sym} 3770 550 0 0 {name=l164 lab=vss}
T {dummy, same as latch input} 3810 505 0 0 0.15 0.15 {}
T {stage 7} 4160 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -200 0 0 {name=MPS7 L=1 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -230 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 4220 -170 0 0 {name=l166 lab=ps7}
C {devices/lab_pin.sym} 4180 -200 0 0 {name=l167 lab=ibp}
C {devices/lab_pin.sym} 4220 -200 0 0 {name=l168 lab=vdd}
T {starve, 4 bias units} 4260 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -80 0 0 {name=MPA7 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -110 0 0 {name=l169 lab=ps7}
C {devices/lab_pin.sym} 4220 -50 0 0 {name=l170 lab=r7}
C {devices/lab_pin.sym} 4180 -80 0 0 {name=l171 lab=r6}
C {devices/lab_pin.sym} 4220 -80 0 0 {name=l172 lab=vdd}
T {switch, short for speed} 4260 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 80 0 0 {name=MNA7 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 50 0 0 {name=l173 lab=r7}
C {devices/lab_pin.sym} 4220 110 0 0 {name=l174 lab=ns7}
C {devices/lab_pin.sym} 4180 80 0 0 {name=l175 lab=r6}
C {devices/lab_pin.sym} 4220 80 0 0 {name=l176 lab=vss}
T {switch, short for speed} 4260 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 320 0 0 {name=MNS7 L=1 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 290 0 0 {name=l177 lab=ns7}
C {devices/lab_pin.sym} 4220 350 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 4180 320 0 0 {name=l179 lab=ibn}
C {devices/lab_pin.sym} 4220 320 0 0 {name=l180 lab=vss}
T {starve, 4 bias units} 4260 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4450 450 0 0 {name=MPD7 L=0.19 W=2.3 nf=1 mult=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4470 420 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 4470 480 0 0 {name=l184 lab=dm7}
C {devices/lab_pin.sym} 4430 450 0 0 {name=l185 lab=r7}
C {devices/lab_pin.sym} 4470 450 0 0 {name=l186 lab=vdd}
T {dummy, same as latch input} 4510 405 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4450 550 0 0 {name=MND7 L=0.19 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4470 520 0 0 {name=l187 lab=dm7}
C {devices/lab_pin.sym} 4470 580 0 0 {name=l188 lab=vss}
C {devices/lab_pin.sym} 4430 550 0 0 {name=l189 lab=r7}
C {devices/lab_pin.sym} 4470 550 0 0 {name=l190 lab=vss}
T {dummy, same as latch input} 4510 505 0 0 0.15 0.15 {}
T {ring_clk buffer} 4860 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 450 0 0 {name=MPB2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 420 0 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 4920 480 0 0 {name=l192 lab=cb2}
C {devices/lab_pin.sym} 4880 450 0 0 {name=l193 lab=cb1}
C {devices/lab_pin.sym} 4920 450 0 0 {name=l194 lab=vdd}
T {minimum, light load} 4960 405 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 550 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 520 0 0 {name=l195 lab=cb2}
C {devices/lab_pin.sym} 4920 580 0 0 {name=l196 lab=vss}
C {devices/lab_pin.sym} 4880 550 0 0 {name=l197 lab=cb1}
C {devices/lab_pin.sym} 4920 550 0 0 {name=l198 lab=vss}
T {minimum, light load} 4960 505 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 450 0 0 {name=MPB3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 420 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 5220 480 0 0 {name=l200 lab=ring_clk}
C {devices/lab_pin.sym} 5180 450 0 0 {name=l201 lab=cb2}
C {devices/lab_pin.sym} 5220 450 0 0 {name=l202 lab=vdd}
T {drives logic pin} 5260 405 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 550 0 0 {name=MNB3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 520 0 0 {name=l203 lab=ring_clk}
C {devices/lab_pin.sym} 5220 580 0 0 {name=l204 lab=vss}
C {devices/lab_pin.sym} 5180 550 0 0 {name=l205 lab=cb2}
C {devices/lab_pin.sym} 5220 550 0 0 {name=l206 lab=vss}
T {drives logic pin} 5260 505 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 -150 0 0 {name=CWP model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4900 -180 0 0 {name=l207 lab=ibp}
C {devices/lab_pin.sym} 4900 -120 0 0 {name=l208 lab=vdd}
T {to vdd, the pfet sources; largest square in the bias band} 4930 -195 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 -150 0 0 {name=CWN model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5200 -180 0 0 {name=l209 lab=ibn}
C {devices/lab_pin.sym} 5200 -120 0 0 {name=l210 lab=vss}
T {holds ibn through hold edges; largest square in the bias band} 5230 -195 0 0 0.15 0.15 {}
