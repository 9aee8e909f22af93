v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp_n.sch  comparator, nfet_01v8_lvt input pair} -1740 -820 0 0 0.4 0.4 {}
C {devices/ipin.sym} -1740 -380 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -1740 -340 0 0 {name=p2 lab=inm}
C {devices/ipin.sym} -1740 -300 0 0 {name=p3 lab=ib}
C {devices/opin.sym} 2700 -90 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -1700 -700 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -1700 200 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1480 -620 0 1 {name=M1 L=2 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bias diode, 200 nA} -1505 -668 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1340 -620 0 0 {name=M2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {100 nA into nfet diode} -1315 -668 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 120 0 1 {name=M3 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet bias diode} -1325 72 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -80 120 0 0 {name=M4 L=2 W=2 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stage 1 tail, 400 nA} -55 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 120 0 0 {name=M5 L=2 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stage 2 tail, 200 nA} 1005 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -440 0 0 0 {name=M6 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input pair, 8 um2} -415 -48 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 0 0 1 {name=M7 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input pair, 8 um2} 295 -48 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -620 0 1 {name=M8 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {diode load, 16 um2} -425 -668 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -620 0 0 {name=M9 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {diode load, 16 um2} 305 -668 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 -620 0 1 {name=M10 L=4 W=2.8 nf=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cross pair, ratio 0.7} -245 -668 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -620 0 0 {name=M11 L=4 W=2.8 nf=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cross pair, ratio 0.7} 125 -668 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 120 0 0 {name=M12a L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series stack, 20 nA} -1075 156 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 20 0 0 {name=M12b L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -80 0 0 {name=M12c L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -180 0 0 {name=M12d L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -280 0 0 {name=M12e L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1060 -620 0 1 {name=M13 L=2 W=2 nf=1 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {divides the stack current by 5} -1085 -722 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 -620 0 0 {name=M14 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4 nA, folded down to the sinks; 1.2 to 1.8 mV of hysteresis over the crossed corners} -875 -722 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -860 120 0 1 {name=M25 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sink mirror diode} -885 72 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -660 120 0 0 {name=M26 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sink for side a, 4 nA; a sits near vdd, so a sink has over 1 V of room where a source above a had 0.1 V} -635 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 120 0 1 {name=M27 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sink for side b, 4 nA} 515 156 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -660 20 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {on while out high} -635 -28 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 20 0 1 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {on while out low} 515 -28 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=M15 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stage 2 pair, 8 um2} 785 -48 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M16 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stage 2 pair, 8 um2} 1225 -48 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -620 0 1 {name=M17 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror diode, 8 um2} 775 -668 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -620 0 1 {name=M18 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror diode, 8 um2} 1215 -668 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -620 0 0 {name=M19 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output pull-up, 8 um2} 985 -584 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -620 0 0 {name=M20 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {folds side d down} 1425 -668 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 120 0 1 {name=M21 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror diode, 8 um2} 1415 72 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 120 0 0 {name=M22 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output pull-down, 8 um2} 1605 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -60 0 0 {name=C1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
T {out wire to pulse generator} 2625 -108 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -160 0 0 {name=M30 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {trip near mid-rail} 1805 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -20 0 0 {name=M31 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long L, low crowbar} 1805 -68 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -260 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Schmitt stack, snaps slow edges} 2045 -308 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -160 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Schmitt stack} 2045 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -180 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {feedback, thresholds near 0.6 and 1.2 V} 2225 -228 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 80 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Schmitt stack} 2045 32 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -20 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Schmitt stack} 2045 -68 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {feedback, thresholds near 0.6 and 1.2 V} 2225 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -160 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output driver, pulse generator and encoder} 2485 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 -20 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output driver} 2485 -68 0 0 0.2 0.2 {}
N -1500 -650 -1500 -700 {}
N -1500 -590 -1500 -560 {}
N -1460 -620 -1360 -620 {}
N -1440 -620 -1440 -560 {}
N -1440 -560 -1500 -560 {}
N -1320 -650 -1320 -700 {}
N -1320 -590 -1320 90 {}
N -1320 150 -1320 200 {}
N -1280 120 -1120 120 {}
N -1240 120 -1240 60 {}
N -1240 60 -1320 60 {}
N -1120 20 -1140 20 {}
N -1120 -80 -1140 -80 {}
N -1120 -180 -1140 -180 {}
N -1120 -280 -1140 -280 {}
N -1140 120 -1140 -280 {}
N -1080 150 -1080 200 {}
N -1080 90 -1080 50 {}
N -1080 -10 -1080 -50 {}
N -1080 -110 -1080 -150 {}
N -1080 -210 -1080 -250 {}
N -1080 -650 -1080 -700 {}
N -1080 -590 -1080 -310 {}
N -1040 -620 -920 -620 {}
N -1000 -620 -1000 -560 {}
N -1000 -560 -1080 -560 {}
N -880 -650 -880 -700 {}
N -880 -590 -880 90 {}
N -880 150 -880 200 {}
N -840 120 -680 120 {}
N -800 120 -800 60 {}
N -800 60 -880 60 {}
N -640 150 -640 200 {}
N -640 50 -640 90 {}
N -640 -10 -640 -80 {}
N -640 -80 -420 -80 {}
N -420 30 -420 60 {}
N -420 60 300 60 {}
N 300 60 300 30 {}
N -60 90 -60 60 {}
N -60 150 -60 200 {}
N -420 -650 -420 -700 {}
N -240 -650 -240 -700 {}
N 120 -650 120 -700 {}
N 300 -650 300 -700 {}
N -420 -30 -420 -590 {}
N 300 -30 300 -590 {}
N -380 -620 -360 -620 {}
N -360 -620 -360 -560 {}
N -360 -560 -420 -560 {}
N 260 -620 240 -620 {}
N 240 -620 240 -560 {}
N 240 -560 300 -560 {}
N -420 -520 80 -520 {}
N 80 -520 80 -620 {}
N -240 -590 -240 -520 {}
N -200 -620 -200 -500 {}
N 300 -500 120 -500 {}
N 120 -500 120 -590 {}
N 120 -500 -200 -500 {}
N 520 50 520 90 {}
N 520 -10 520 -80 {}
N 520 -80 300 -80 {}
N 520 150 520 200 {}
N 780 30 780 60 {}
N 780 60 1220 60 {}
N 1220 60 1220 30 {}
N 1000 90 1000 60 {}
N 1000 150 1000 200 {}
N -420 -300 700 -300 {}
N 700 -300 700 0 {}
N 700 0 740 0 {}
N 300 -250 1140 -250 {}
N 1140 -250 1140 0 {}
N 1140 0 1180 0 {}
N 780 -650 780 -700 {}
N 980 -650 980 -700 {}
N 1220 -650 1220 -700 {}
N 1420 -650 1420 -700 {}
N 780 -30 780 -590 {}
N 1220 -30 1220 -590 {}
N 820 -620 940 -620 {}
N 1260 -620 1380 -620 {}
N 860 -620 860 -560 {}
N 860 -560 780 -560 {}
N 1300 -620 1300 -560 {}
N 1300 -560 1220 -560 {}
N 1420 150 1420 200 {}
N 1600 150 1600 200 {}
N 1420 -590 1420 90 {}
N 1460 120 1560 120 {}
N 1500 120 1500 60 {}
N 1500 60 1420 60 {}
N 980 -590 980 -500 {}
N 980 -500 1600 -500 {}
N 1600 -500 1600 90 {}
N 1800 -190 1800 -700 {}
N 1800 10 1800 200 {}
N 1760 -160 1740 -160 {}
N 1740 -160 1740 -20 {}
N 1740 -20 1760 -20 {}
N 1600 -90 1740 -90 {}
N 1800 -130 1800 -50 {}
N 2040 -290 2040 -700 {}
N 2040 -230 2040 -190 {}
N 2040 -130 2040 -50 {}
N 2040 10 2040 50 {}
N 2040 110 2040 200 {}
N 2000 -260 1980 -260 {}
N 1980 -260 1980 -160 {}
N 1980 -160 1980 -90 {}
N 1980 -90 1980 -20 {}
N 1980 -20 1980 80 {}
N 1980 80 2000 80 {}
N 2000 -160 1980 -160 {}
N 2000 -20 1980 -20 {}
N 1800 -90 1980 -90 {}
N 2040 -210 2220 -210 {}
N 2040 30 2220 30 {}
N 2040 -90 2420 -90 {}
N 2180 -180 2160 -180 {}
N 2160 -180 2160 -90 {}
N 2160 -90 2160 0 {}
N 2160 0 2180 0 {}
N 2480 -190 2480 -700 {}
N 2480 10 2480 200 {}
N 2440 -160 2420 -160 {}
N 2420 -160 2420 -90 {}
N 2420 -90 2420 -20 {}
N 2420 -20 2440 -20 {}
N 2480 -130 2480 -50 {}
N 2480 -90 2700 -90 {}
N 2600 -30 2600 200 {}
N -1700 -700 2640 -700 {}
N -1700 200 2640 200 {}
C {devices/lab_pin.sym} -1500 -560 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -1500 -620 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -1320 -620 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -1320 -300 0 1 {name=l4 lab=nb}
C {devices/lab_pin.sym} -1320 120 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} -1080 120 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -1080 20 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -1080 -80 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} -1080 -180 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} -1080 -280 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -1080 70 0 1 {name=l11 lab=hd_1}
C {devices/lab_pin.sym} -1080 -30 0 1 {name=l12 lab=hd_2}
C {devices/lab_pin.sym} -1080 -130 0 1 {name=l13 lab=hd_3}
C {devices/lab_pin.sym} -1080 -230 0 1 {name=l14 lab=hd_4}
C {devices/lab_pin.sym} -1080 -620 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -1080 -450 0 1 {name=l16 lab=hd}
C {devices/lab_pin.sym} -880 -620 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -880 -300 0 1 {name=l18 lab=hn}
C {devices/lab_pin.sym} -880 120 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} -640 120 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} -640 70 0 0 {name=l21 lab=hyst_a}
C {devices/lab_pin.sym} -680 20 0 0 {name=l22 lab=first}
C {devices/lab_pin.sym} -640 20 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -460 0 0 0 {name=l24 lab=inp}
C {devices/lab_pin.sym} 340 0 0 1 {name=l25 lab=inm}
C {devices/lab_pin.sym} -420 0 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 300 0 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} -100 120 0 0 {name=l28 lab=nb}
C {devices/lab_pin.sym} -60 120 0 1 {name=l29 lab=vss}
C {devices/lab_wire.sym} 40 60 0 0 {name=l30 lab=tail}
C {devices/lab_pin.sym} -420 -620 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} -240 -620 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 120 -620 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 300 -620 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} -420 -200 0 1 {name=l35 lab=a}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l36 lab=b}
C {devices/lab_pin.sym} 520 70 0 0 {name=l37 lab=hyst_b}
C {devices/lab_pin.sym} 560 20 0 1 {name=l38 lab=s2}
C {devices/lab_pin.sym} 560 120 0 1 {name=l39 lab=hn}
C {devices/lab_pin.sym} 520 20 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 520 120 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 780 0 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 960 120 0 0 {name=l44 lab=nb}
C {devices/lab_pin.sym} 1000 120 0 1 {name=l45 lab=vss}
C {devices/lab_wire.sym} 1100 60 0 0 {name=l46 lab=tail2}
C {devices/lab_pin.sym} 780 -620 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 980 -620 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1220 -620 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1420 -620 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l51 lab=c}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l52 lab=d}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1600 120 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l55 lab=e}
C {devices/lab_pin.sym} 1600 -300 0 1 {name=l56 lab=s2}
C {devices/lab_pin.sym} 1800 -160 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1800 -20 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2040 -260 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2040 -160 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 2040 -20 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 2040 80 0 1 {name=l62 lab=vss}
C {devices/lab_wire.sym} 1960 -90 0 0 {name=l63 lab=first}
C {devices/lab_wire.sym} 2150 -210 0 0 {name=l64 lab=sp}
C {devices/lab_wire.sym} 2150 30 0 0 {name=l65 lab=sn}
C {devices/lab_pin.sym} 2220 -150 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2220 -180 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l69 lab=vss}
C {devices/lab_wire.sym} 2150 -90 0 0 {name=l70 lab=snap}
C {devices/lab_pin.sym} 2480 -160 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 2480 -20 0 1 {name=l72 lab=vss}
