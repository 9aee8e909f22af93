v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring.sch  current-starved 7-stage ring oscillator} -840 -560 0 0 0.4 0.4 {}
C {devices/ipin.sym} -800 -120 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -800 -280 0 0 {name=p2 lab=ibp}
C {devices/ipin.sym} -800 20 0 0 {name=p3 lab=ibn}
C {devices/opin.sym} 3600 -30 0 0 {name=p4 lab=r1}
C {devices/opin.sym} 3600 0 0 0 {name=p5 lab=r2}
C {devices/opin.sym} 3600 30 0 0 {name=p6 lab=r3}
C {devices/opin.sym} 3600 60 0 0 {name=p7 lab=r4}
C {devices/opin.sym} 3600 90 0 0 {name=p8 lab=r5}
C {devices/opin.sym} 3600 120 0 0 {name=p9 lab=r6}
C {devices/opin.sym} 3600 150 0 0 {name=p10 lab=r7}
C {devices/opin.sym} 3560 -150 0 0 {name=p11 lab=ring_clk}
C {devices/iopin.sym} -800 -400 0 1 {name=p12 lab=vdd}
C {devices/iopin.sym} -800 200 0 1 {name=p13 lab=vss}
T {stage 1} -40 -520 0 0 0.3 0.3 {}
T {stage 2} 520 -520 0 0 0.3 0.3 {}
T {stage 3} 920 -520 0 0 0.3 0.3 {}
T {stage 4} 1320 -520 0 0 0.3 0.3 {}
T {stage 5} 1720 -520 0 0 0.3 0.3 {}
T {stage 6} 2120 -520 0 0 0.3 0.3 {}
T {stage 7} 2520 -520 0 0 0.3 0.3 {}
T {ring_clk buffer} 3080 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 -320 0 0 {name=MPS1 L=1 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {starve, 4 bias units} 5 -368 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 -220 0 0 {name=MPA1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {switch, short for speed} 5 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 -80 0 0 {name=MNA1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch, short for speed} 5 -128 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 120 0 0 {name=MNS1 L=1 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {starve, 4 bias units} 5 72 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -220 0 0 {name=MPB1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {en low holds r1 high} 225 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 20 0 0 {name=MNB1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series with r7 switch} 5 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 0 0 0 {name=MPD1 L=0.19 W=2.3 nf=1 mult=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as latch input} 405 36 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 120 0 0 {name=MND1 L=0.19 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as latch input} 405 72 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -320 0 0 {name=MPS2 L=1 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {starve, 4 bias units} 565 -368 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -220 0 0 {name=MPA2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {switch, short for speed} 565 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -80 0 0 {name=MNA2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch, short for speed} 565 -128 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 120 0 0 {name=MNS2 L=1 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {starve, 4 bias units} 565 72 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 0 0 0 {name=MPD2 L=0.19 W=2.3 nf=1 mult=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dummy, same as latch input} 785 36 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 120 0 0 {name=MND2 L=0.19 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummy, same as latch input} 785 72 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -320 0 0 {name=MPS3 L=1 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {starve, 4 bias units} 965 -368 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -220 0 0 {name=MPA3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {switch, short for speed} 965 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -80 0 0 {name=MNA3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch, short for speed} 965 -128 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 120 0 0 {name=MNS3 L=1 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {starve, 4 bias units} 965 72 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 0 0 0 {name=MPD3 L=0.19 W=2.3 nf=1 mult=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dummy, same as latch input} 1185 36 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 120 0 0 {name=MND3 L=0.19 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummy, same as latch input} 1185 72 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -320 0 0 {name=MPS4 L=1 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {starve, 4 bias units} 1365 -368 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -220 0 0 {name=MPA4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {switch, short for speed} 1365 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -80 0 0 {name=MNA4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch, short for speed} 1365 -128 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 120 0 0 {name=MNS4 L=1 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {starve, 4 bias units} 1365 72 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MPD4 L=0.19 W=2.3 nf=1 mult=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dummy, same as latch input} 1585 36 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 120 0 0 {name=MND4 L=0.19 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummy, same as latch input} 1585 72 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -320 0 0 {name=MPS5 L=1 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {starve, 4 bias units} 1765 -368 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -220 0 0 {name=MPA5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {switch, short for speed} 1765 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -80 0 0 {name=MNA5 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch, short for speed} 1765 -128 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 120 0 0 {name=MNS5 L=1 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {starve, 4 bias units} 1765 72 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 0 0 0 {name=MPD5 L=0.19 W=2.3 nf=1 mult=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dummy, same as latch input} 1985 36 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 120 0 0 {name=MND5 L=0.19 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummy, same as latch input} 1985 72 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -320 0 0 {name=MPS6 L=1 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {starve, 4 bias units} 2165 -368 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -220 0 0 {name=MPA6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {switch, short for speed} 2165 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -80 0 0 {name=MNA6 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch, short for speed} 2165 -128 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 120 0 0 {name=MNS6 L=1 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {starve, 4 bias units} 2165 72 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 0 0 0 {name=MPD6 L=0.19 W=2.3 nf=1 mult=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dummy, same as latch input} 2385 36 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 120 0 0 {name=MND6 L=0.19 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummy, same as latch input} 2385 72 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -320 0 0 {name=MPS7 L=1 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {starve, 4 bias units} 2565 -368 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -220 0 0 {name=MPA7 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {switch, short for speed} 2565 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -80 0 0 {name=MNA7 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch, short for speed} 2565 -128 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 120 0 0 {name=MNS7 L=1 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {starve, 4 bias units} 2565 72 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 0 0 0 {name=MPD7 L=0.19 W=2.3 nf=1 mult=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dummy, same as latch input} 2785 36 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 120 0 0 {name=MND7 L=0.19 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummy, same as latch input} 2785 72 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3140 -220 0 0 {name=MPB2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, light load} 3165 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3140 -80 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, light load} 3165 -128 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3380 -220 0 0 {name=MPB3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives logic pin} 3405 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3380 -80 0 0 {name=MNB3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives logic pin} 3405 -128 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -250 0 0 {name=CWP model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
T {to vdd, the pfet sources; largest square in the bias band} -430 -298 0 1 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 50 0 0 {name=CWN model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
T {holds ibn through hold edges; largest square in the bias band} -430 2 0 1 0.15 0.15 {}
N 0 -350 0 -400 {}
N 0 150 0 200 {}
N 0 -290 0 -250 {}
N 0 -190 0 -110 {}
N -40 -220 -60 -220 {}
N -60 -220 -60 -150 {}
N -60 -150 -60 -80 {}
N -60 -80 -40 -80 {}
N 0 -50 0 -10 {}
N 0 50 0 90 {}
N 0 -150 500 -150 {}
N 400 150 400 200 {}
N 400 30 400 90 {}
N 340 -150 340 0 {}
N 340 0 340 120 {}
N 340 120 360 120 {}
N 360 0 340 0 {}
N 560 -350 560 -400 {}
N 560 150 560 200 {}
N 560 -290 560 -250 {}
N 560 -190 560 -110 {}
N 520 -220 500 -220 {}
N 500 -220 500 -150 {}
N 500 -150 500 -80 {}
N 500 -80 520 -80 {}
N 560 -50 560 90 {}
N 560 -150 900 -150 {}
N 780 150 780 200 {}
N 780 30 780 90 {}
N 720 -150 720 0 {}
N 720 0 720 120 {}
N 720 120 740 120 {}
N 740 0 720 0 {}
N 960 -350 960 -400 {}
N 960 150 960 200 {}
N 960 -290 960 -250 {}
N 960 -190 960 -110 {}
N 920 -220 900 -220 {}
N 900 -220 900 -150 {}
N 900 -150 900 -80 {}
N 900 -80 920 -80 {}
N 960 -50 960 90 {}
N 960 -150 1300 -150 {}
N 1180 150 1180 200 {}
N 1180 30 1180 90 {}
N 1120 -150 1120 0 {}
N 1120 0 1120 120 {}
N 1120 120 1140 120 {}
N 1140 0 1120 0 {}
N 1360 -350 1360 -400 {}
N 1360 150 1360 200 {}
N 1360 -290 1360 -250 {}
N 1360 -190 1360 -110 {}
N 1320 -220 1300 -220 {}
N 1300 -220 1300 -150 {}
N 1300 -150 1300 -80 {}
N 1300 -80 1320 -80 {}
N 1360 -50 1360 90 {}
N 1360 -150 1700 -150 {}
N 1580 150 1580 200 {}
N 1580 30 1580 90 {}
N 1520 -150 1520 0 {}
N 1520 0 1520 120 {}
N 1520 120 1540 120 {}
N 1540 0 1520 0 {}
N 1760 -350 1760 -400 {}
N 1760 150 1760 200 {}
N 1760 -290 1760 -250 {}
N 1760 -190 1760 -110 {}
N 1720 -220 1700 -220 {}
N 1700 -220 1700 -150 {}
N 1700 -150 1700 -80 {}
N 1700 -80 1720 -80 {}
N 1760 -50 1760 90 {}
N 1760 -150 2100 -150 {}
N 1980 150 1980 200 {}
N 1980 30 1980 90 {}
N 1920 -150 1920 0 {}
N 1920 0 1920 120 {}
N 1920 120 1940 120 {}
N 1940 0 1920 0 {}
N 2160 -350 2160 -400 {}
N 2160 150 2160 200 {}
N 2160 -290 2160 -250 {}
N 2160 -190 2160 -110 {}
N 2120 -220 2100 -220 {}
N 2100 -220 2100 -150 {}
N 2100 -150 2100 -80 {}
N 2100 -80 2120 -80 {}
N 2160 -50 2160 90 {}
N 2160 -150 2500 -150 {}
N 2380 150 2380 200 {}
N 2380 30 2380 90 {}
N 2320 -150 2320 0 {}
N 2320 0 2320 120 {}
N 2320 120 2340 120 {}
N 2340 0 2320 0 {}
N 2560 -350 2560 -400 {}
N 2560 150 2560 200 {}
N 2560 -290 2560 -250 {}
N 2560 -190 2560 -110 {}
N 2520 -220 2500 -220 {}
N 2500 -220 2500 -150 {}
N 2500 -150 2500 -80 {}
N 2500 -80 2520 -80 {}
N 2560 -50 2560 90 {}
N 2560 -150 2960 -150 {}
N 2780 150 2780 200 {}
N 2780 30 2780 90 {}
N 2720 -150 2720 0 {}
N 2720 0 2720 120 {}
N 2720 120 2740 120 {}
N 2740 0 2720 0 {}
N 0 -270 220 -270 {}
N 220 -270 220 -250 {}
N 220 -190 220 -150 {}
N 2960 -150 2960 -460 {}
N 2960 -460 -120 -460 {}
N -120 -460 -120 -150 {}
N -120 -150 -60 -150 {}
N 3160 -250 3160 -400 {}
N 3160 -50 3160 200 {}
N 3160 -190 3160 -110 {}
N 3120 -220 3100 -220 {}
N 3100 -220 3100 -150 {}
N 3100 -150 3100 -80 {}
N 3100 -80 3120 -80 {}
N 3400 -250 3400 -400 {}
N 3400 -50 3400 200 {}
N 3400 -190 3400 -110 {}
N 3360 -220 3340 -220 {}
N 3340 -220 3340 -150 {}
N 3340 -150 3340 -80 {}
N 3340 -80 3360 -80 {}
N 3060 -150 3100 -150 {}
N 3160 -150 3340 -150 {}
N 3400 -150 3560 -150 {}
N -800 -280 -400 -280 {}
N -800 20 -400 20 {}
N -400 80 -400 200 {}
N -800 -400 3520 -400 {}
N -800 200 3520 200 {}
C {devices/lab_pin.sym} -40 -320 0 0 {name=l1 lab=ibp}
C {devices/lab_pin.sym} -40 120 0 0 {name=l2 lab=ibn}
C {devices/lab_pin.sym} 0 -320 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 0 -220 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 0 -80 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 0 120 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l7 lab=ps1}
C {devices/lab_pin.sym} -40 20 0 0 {name=l8 lab=en}
C {devices/lab_pin.sym} 0 20 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l10 lab=nm1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l11 lab=ns1}
C {devices/lab_wire.sym} 60 -150 0 0 {name=l12 lab=r1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 400 0 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 400 120 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 400 60 0 0 {name=l16 lab=cb1}
C {devices/lab_pin.sym} 520 -320 0 0 {name=l17 lab=ibp}
C {devices/lab_pin.sym} 520 120 0 0 {name=l18 lab=ibn}
C {devices/lab_pin.sym} 560 -320 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 560 -220 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 560 -80 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 560 120 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 560 -270 0 0 {name=l23 lab=ps2}
C {devices/lab_pin.sym} 560 20 0 1 {name=l24 lab=ns2}
C {devices/lab_wire.sym} 620 -150 0 0 {name=l25 lab=r2}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 780 120 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 780 60 0 0 {name=l29 lab=dm2}
C {devices/lab_pin.sym} 920 -320 0 0 {name=l30 lab=ibp}
C {devices/lab_pin.sym} 920 120 0 0 {name=l31 lab=ibn}
C {devices/lab_pin.sym} 960 -320 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 960 -220 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 960 -80 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 960 120 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 960 -270 0 0 {name=l36 lab=ps3}
C {devices/lab_pin.sym} 960 20 0 1 {name=l37 lab=ns3}
C {devices/lab_wire.sym} 1020 -150 0 0 {name=l38 lab=r3}
C {devices/lab_pin.sym} 1180 -30 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1180 120 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l42 lab=dm3}
C {devices/lab_pin.sym} 1320 -320 0 0 {name=l43 lab=ibp}
C {devices/lab_pin.sym} 1320 120 0 0 {name=l44 lab=ibn}
C {devices/lab_pin.sym} 1360 -320 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1360 -220 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1360 -80 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1360 120 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1360 -270 0 0 {name=l49 lab=ps4}
C {devices/lab_pin.sym} 1360 20 0 1 {name=l50 lab=ns4}
C {devices/lab_wire.sym} 1420 -150 0 0 {name=l51 lab=r4}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1580 120 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1580 60 0 0 {name=l55 lab=dm4}
C {devices/lab_pin.sym} 1720 -320 0 0 {name=l56 lab=ibp}
C {devices/lab_pin.sym} 1720 120 0 0 {name=l57 lab=ibn}
C {devices/lab_pin.sym} 1760 -320 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1760 -220 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1760 -80 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1760 120 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1760 -270 0 0 {name=l62 lab=ps5}
C {devices/lab_pin.sym} 1760 20 0 1 {name=l63 lab=ns5}
C {devices/lab_wire.sym} 1820 -150 0 0 {name=l64 lab=r5}
C {devices/lab_pin.sym} 1980 -30 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1980 120 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1980 60 0 0 {name=l68 lab=dm5}
C {devices/lab_pin.sym} 2120 -320 0 0 {name=l69 lab=ibp}
C {devices/lab_pin.sym} 2120 120 0 0 {name=l70 lab=ibn}
C {devices/lab_pin.sym} 2160 -320 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 2160 -220 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 2160 -80 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2160 120 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 2160 -270 0 0 {name=l75 lab=ps6}
C {devices/lab_pin.sym} 2160 20 0 1 {name=l76 lab=ns6}
C {devices/lab_wire.sym} 2220 -150 0 0 {name=l77 lab=r6}
C {devices/lab_pin.sym} 2380 -30 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2380 120 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 2380 60 0 0 {name=l81 lab=dm6}
C {devices/lab_pin.sym} 2520 -320 0 0 {name=l82 lab=ibp}
C {devices/lab_pin.sym} 2520 120 0 0 {name=l83 lab=ibn}
C {devices/lab_pin.sym} 2560 -320 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 2560 -220 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2560 -80 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 2560 120 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2560 -270 0 0 {name=l88 lab=ps7}
C {devices/lab_pin.sym} 2560 20 0 1 {name=l89 lab=ns7}
C {devices/lab_wire.sym} 2620 -150 0 0 {name=l90 lab=r7}
C {devices/lab_pin.sym} 2780 -30 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2780 0 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 2780 120 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2780 60 0 0 {name=l94 lab=dm7}
C {devices/lab_pin.sym} 180 -220 0 0 {name=l95 lab=en}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 3160 -220 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 3160 -80 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 3400 -220 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 3400 -80 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 3060 -150 0 0 {name=l101 lab=cb1}
C {devices/lab_wire.sym} 3260 -150 0 0 {name=l102 lab=cb2}
C {devices/lab_wire.sym} 3510 -150 0 0 {name=l103 lab=ring_clk}
C {devices/lab_pin.sym} -400 -220 0 0 {name=l104 lab=vdd}
