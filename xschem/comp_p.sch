v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp_p.sch  comparator, pfet_01v8 input pair} -1340 -820 0 0 0.4 0.4 {}
C {devices/ipin.sym} -1340 -380 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -1340 -340 0 0 {name=p2 lab=inm}
C {devices/ipin.sym} -1340 -300 0 0 {name=p3 lab=ib}
C {devices/opin.sym} 2420 -90 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -1300 -700 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -1300 200 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -540 -620 0 1 {name=M1 L=2 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bias diode, 200 nA} -565 -668 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -620 0 0 {name=M2 L=2 W=2 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {stage 1 tail, 400 nA} -275 -668 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -620 0 0 {name=M3 L=2 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {stage 2 tail, 200 nA} 785 -668 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -660 -420 0 0 {name=M4 L=0.2 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 200, weak inversion} -635 -468 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -420 0 1 {name=M5 L=0.2 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 200, weak inversion} 75 -468 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -620 120 0 1 {name=M6 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {diode load, 8 um2} -645 72 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 120 0 0 {name=M7 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {diode load, 8 um2} 85 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -440 120 0 1 {name=M8 L=2 W=2.8 nf=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cross pair, ratio 0.7} -465 156 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 120 0 0 {name=M9 L=2 W=2.8 nf=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cross pair, ratio 0.7} -95 156 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -620 0 0 {name=M10a L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series stack, 20 nA} -1175 -668 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -520 0 0 {name=M10b L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -420 0 0 {name=M10c L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -320 0 0 {name=M10d L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -220 0 0 {name=M10e L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1160 120 0 1 {name=M11 L=2 W=2 nf=1 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {divides the stack current} -1185 72 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -880 120 0 0 {name=M12 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sink for side a, 4 nA} -855 156 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 120 0 1 {name=M23 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sink for side b, 4 nA} 295 156 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -880 20 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {on while out high} -855 -28 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 20 0 1 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {on while out low} 295 -28 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -420 0 0 {name=M13 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {stage 2 pair, 8 um2} 565 -468 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -420 0 0 {name=M14 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {stage 2 pair, 8 um2} 1005 -468 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 120 0 1 {name=M15 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror diode, 8 um2} 555 72 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 120 0 1 {name=M16 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror diode, 8 um2} 995 72 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 120 0 0 {name=M17 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output pull-down, 8 um2} 765 156 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 120 0 0 {name=M18 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {folds side d up} 1205 156 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -620 0 1 {name=M19 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror diode, 8 um2} 1195 -668 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -620 0 0 {name=M20 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output pull-up, 8 um2} 1385 -668 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 -60 0 0 {name=C1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
T {out wire to pulse generator} 2345 -108 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -160 0 0 {name=M30 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {trip near mid-rail} 1525 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -20 0 0 {name=M31 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long L, low crowbar} 1525 -68 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -260 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Schmitt stack, snaps slow edges} 1765 -308 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -160 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Schmitt stack} 1765 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -180 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {feedback, thresholds near 0.6 and 1.2 V} 1945 -228 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 80 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Schmitt stack} 1765 32 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -20 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Schmitt stack} 1765 -68 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {feedback, thresholds near 0.6 and 1.2 V} 1945 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -160 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output driver, pulse generator and encoder} 2205 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -20 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output driver} 2205 -68 0 0 0.2 0.2 {}
N -1180 -650 -1180 -700 {}
N -1180 -590 -1180 -550 {}
N -1180 -490 -1180 -450 {}
N -1180 -390 -1180 -350 {}
N -1180 -290 -1180 -250 {}
N -1180 -190 -1180 90 {}
N -1180 150 -1180 200 {}
N -1140 120 -900 120 {}
N -1100 120 -1100 60 {}
N -1100 60 -1180 60 {}
N -860 150 -860 200 {}
N -860 50 -860 90 {}
N -860 -10 -860 -60 {}
N -860 -60 -640 -60 {}
N -560 -650 -560 -700 {}
N -560 -590 -560 -560 {}
N -520 -620 -320 -620 {}
N -500 -620 -500 -560 {}
N -500 -560 -560 -560 {}
N -280 -650 -280 -700 {}
N -280 -590 -280 -480 {}
N -640 -450 -640 -480 {}
N -640 -480 80 -480 {}
N 80 -480 80 -450 {}
N -640 -390 -640 90 {}
N 80 -390 80 90 {}
N -600 120 -580 120 {}
N -580 120 -580 70 {}
N -580 70 -640 70 {}
N 40 120 20 120 {}
N 20 120 20 70 {}
N 20 70 80 70 {}
N -640 20 -140 20 {}
N -140 20 -140 120 {}
N -460 90 -460 20 {}
N -420 120 -420 0 {}
N 80 0 -100 0 {}
N -100 0 -100 90 {}
N -100 0 -420 0 {}
N -640 150 -640 200 {}
N -460 150 -460 200 {}
N -100 150 -100 200 {}
N 80 150 80 200 {}
N 300 50 300 90 {}
N 300 -10 300 -60 {}
N 300 -60 80 -60 {}
N 300 150 300 200 {}
N 780 -650 780 -700 {}
N 780 -590 780 -480 {}
N 560 -450 560 -480 {}
N 560 -480 1000 -480 {}
N 1000 -480 1000 -450 {}
N -640 -300 480 -300 {}
N 480 -300 480 -420 {}
N 480 -420 520 -420 {}
N 80 -250 920 -250 {}
N 920 -250 920 -420 {}
N 920 -420 960 -420 {}
N 560 -390 560 90 {}
N 1000 -390 1000 90 {}
N 600 120 720 120 {}
N 1040 120 1160 120 {}
N 640 120 640 70 {}
N 640 70 560 70 {}
N 1080 120 1080 70 {}
N 1080 70 1000 70 {}
N 560 150 560 200 {}
N 760 150 760 200 {}
N 1000 150 1000 200 {}
N 1200 150 1200 200 {}
N 1200 -650 1200 -700 {}
N 1380 -650 1380 -700 {}
N 1240 -620 1340 -620 {}
N 1280 -620 1280 -560 {}
N 1280 -560 1200 -560 {}
N 1200 -590 1200 90 {}
N 1380 -590 1380 40 {}
N 1380 40 760 40 {}
N 760 40 760 90 {}
N 1520 -190 1520 -700 {}
N 1520 10 1520 200 {}
N 1480 -160 1460 -160 {}
N 1460 -160 1460 -20 {}
N 1460 -20 1480 -20 {}
N 1380 -90 1460 -90 {}
N 1520 -130 1520 -50 {}
N 1760 -290 1760 -700 {}
N 1760 -230 1760 -190 {}
N 1760 -130 1760 -50 {}
N 1760 10 1760 50 {}
N 1760 110 1760 200 {}
N 1720 -260 1700 -260 {}
N 1700 -260 1700 -160 {}
N 1700 -160 1700 -90 {}
N 1700 -90 1700 -20 {}
N 1700 -20 1700 80 {}
N 1700 80 1720 80 {}
N 1720 -160 1700 -160 {}
N 1720 -20 1700 -20 {}
N 1520 -90 1700 -90 {}
N 1760 -210 1940 -210 {}
N 1760 30 1940 30 {}
N 1760 -90 2140 -90 {}
N 1900 -180 1880 -180 {}
N 1880 -180 1880 -90 {}
N 1880 -90 1880 0 {}
N 1880 0 1900 0 {}
N 2200 -190 2200 -700 {}
N 2200 10 2200 200 {}
N 2160 -160 2140 -160 {}
N 2140 -160 2140 -90 {}
N 2140 -90 2140 -20 {}
N 2140 -20 2160 -20 {}
N 2200 -130 2200 -50 {}
N 2200 -90 2420 -90 {}
N 2320 -30 2320 200 {}
N -1300 -700 2360 -700 {}
N -1300 200 2360 200 {}
C {devices/lab_pin.sym} -1220 -620 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -1180 -620 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -1220 -520 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} -1180 -520 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} -1220 -420 0 0 {name=l5 lab=ib}
C {devices/lab_pin.sym} -1180 -420 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -1220 -320 0 0 {name=l7 lab=ib}
C {devices/lab_pin.sym} -1180 -320 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} -1220 -220 0 0 {name=l9 lab=ib}
C {devices/lab_pin.sym} -1180 -220 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -1180 -570 0 1 {name=l11 lab=hd_1}
C {devices/lab_pin.sym} -1180 -470 0 1 {name=l12 lab=hd_2}
C {devices/lab_pin.sym} -1180 -370 0 1 {name=l13 lab=hd_3}
C {devices/lab_pin.sym} -1180 -270 0 1 {name=l14 lab=hd_4}
C {devices/lab_pin.sym} -1180 0 0 1 {name=l15 lab=hd}
C {devices/lab_pin.sym} -1180 120 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} -860 120 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} -860 70 0 0 {name=l18 lab=hyst_a}
C {devices/lab_pin.sym} -900 20 0 0 {name=l19 lab=first}
C {devices/lab_pin.sym} -860 20 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} -560 -560 0 0 {name=l21 lab=ib}
C {devices/lab_pin.sym} -560 -620 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} -280 -620 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} -280 -520 0 1 {name=l24 lab=tail}
C {devices/lab_pin.sym} -680 -420 0 0 {name=l25 lab=inp}
C {devices/lab_pin.sym} 120 -420 0 1 {name=l26 lab=inm}
C {devices/lab_pin.sym} -640 -420 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 80 -420 0 0 {name=l28 lab=tail}
C {devices/lab_pin.sym} -640 -200 0 1 {name=l29 lab=a}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l30 lab=b}
C {devices/lab_pin.sym} -640 120 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} -460 120 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} -100 120 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 80 120 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 300 70 0 0 {name=l35 lab=hyst_b}
C {devices/lab_pin.sym} 340 20 0 1 {name=l36 lab=s2}
C {devices/lab_pin.sym} 340 120 0 1 {name=l37 lab=hd}
C {devices/lab_pin.sym} 300 20 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 300 120 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 740 -620 0 0 {name=l40 lab=ib}
C {devices/lab_pin.sym} 780 -620 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 560 -420 0 1 {name=l42 lab=tail2}
C {devices/lab_pin.sym} 1000 -420 0 1 {name=l43 lab=tail2}
C {devices/lab_pin.sym} 780 -520 0 1 {name=l44 lab=tail2}
C {devices/lab_pin.sym} 560 -100 0 1 {name=l45 lab=c}
C {devices/lab_pin.sym} 1000 -100 0 1 {name=l46 lab=d}
C {devices/lab_pin.sym} 560 120 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 760 120 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1000 120 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1200 120 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1200 -620 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1380 -620 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1200 -100 0 1 {name=l53 lab=e}
C {devices/lab_pin.sym} 1380 -300 0 1 {name=l54 lab=s2}
C {devices/lab_pin.sym} 1520 -160 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1520 -20 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1760 -260 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1760 -160 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1760 -20 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1760 80 0 1 {name=l60 lab=vss}
C {devices/lab_wire.sym} 1680 -90 0 0 {name=l61 lab=first}
C {devices/lab_wire.sym} 1870 -210 0 0 {name=l62 lab=sp}
C {devices/lab_wire.sym} 1870 30 0 0 {name=l63 lab=sn}
C {devices/lab_pin.sym} 1940 -150 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1940 -180 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l67 lab=vss}
C {devices/lab_wire.sym} 1870 -90 0 0 {name=l68 lab=snap}
C {devices/lab_pin.sym} 2200 -160 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2200 -20 0 1 {name=l70 lab=vss}
