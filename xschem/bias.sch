v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  bias mirror distribution} -200 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -520 -400 0 0 {name=p2 lab=ib_c1}
C {devices/opin.sym} -440 -400 0 0 {name=p3 lab=ib_c2}
C {devices/opin.sym} -360 -400 0 0 {name=p4 lab=ib_c3}
C {devices/opin.sym} -280 -400 0 0 {name=p5 lab=ib_c4}
C {devices/opin.sym} -200 -400 0 0 {name=p6 lab=ib_c5}
C {devices/opin.sym} -120 -400 0 0 {name=p7 lab=ib_c6}
C {devices/opin.sym} -40 -400 0 0 {name=p8 lab=ib_c7}
C {devices/opin.sym} 40 -400 0 0 {name=p9 lab=ib_p1}
C {devices/opin.sym} 120 -400 0 0 {name=p10 lab=ib_p2}
C {devices/opin.sym} 200 -400 0 0 {name=p11 lab=ib_p3}
C {devices/opin.sym} 280 -400 0 0 {name=p12 lab=ib_p4}
C {devices/opin.sym} 360 -400 0 0 {name=p13 lab=ib_p5}
C {devices/opin.sym} 440 -400 0 0 {name=p14 lab=ib_p6}
C {devices/opin.sym} 520 -400 0 0 {name=p15 lab=ib_p7}
C {devices/opin.sym} 600 -400 0 0 {name=p16 lab=ib_dac}
C {devices/iopin.sym} 680 -400 0 0 {name=p17 lab=vdd}
C {devices/iopin.sym} 760 -400 0 0 {name=p18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=M0 L=8 W=1 nf=1 mult=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -420 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} -380 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -380 0 0 0 {name=l4 lab=vss}
T {diode, 20 units of 50 nA} -360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 0 0 0 {name=C0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 -30 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} -500 30 0 0 {name=l6 lab=vss}
T {gate rail wire} -480 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=M1 L=8 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l7 lab=ib_c1}
C {devices/lab_pin.sym} -220 0 0 0 {name=l8 lab=ibias}
C {devices/lab_pin.sym} -180 30 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} -180 0 0 0 {name=l10 lab=vss}
T {4 units, 200 nA} -160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -120 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -150 0 0 {name=l11 lab=ib_c1}
C {devices/lab_pin.sym} -200 -90 0 0 {name=l12 lab=vss}
T {wire to comparator} -180 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=8 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l13 lab=ib_c2}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l16 lab=vss}
T {4 units, 200 nA} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -120 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l17 lab=ib_c2}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l18 lab=vss}
T {wire to comparator} 20 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M3 L=8 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l19 lab=ib_c3}
C {devices/lab_pin.sym} 180 0 0 0 {name=l20 lab=ibias}
C {devices/lab_pin.sym} 220 30 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l22 lab=vss}
T {4 units, 200 nA} 240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -120 0 0 {name=C3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l23 lab=ib_c3}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l24 lab=vss}
T {wire to comparator} 220 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4 L=8 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l25 lab=ib_c4}
C {devices/lab_pin.sym} 380 0 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 420 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l28 lab=vss}
T {4 units, 200 nA} 440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -120 0 0 {name=C4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l29 lab=ib_c4}
C {devices/lab_pin.sym} 400 -90 0 0 {name=l30 lab=vss}
T {wire to comparator} 420 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M5 L=8 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l31 lab=ib_c5}
C {devices/lab_pin.sym} 580 0 0 0 {name=l32 lab=ibias}
C {devices/lab_pin.sym} 620 30 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l34 lab=vss}
T {4 units, 200 nA} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -120 0 0 {name=C5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -150 0 0 {name=l35 lab=ib_c5}
C {devices/lab_pin.sym} 600 -90 0 0 {name=l36 lab=vss}
T {wire to comparator} 620 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M6 L=8 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l37 lab=ib_c6}
C {devices/lab_pin.sym} 780 0 0 0 {name=l38 lab=ibias}
C {devices/lab_pin.sym} 820 30 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l40 lab=vss}
T {4 units, 200 nA} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -120 0 0 {name=C6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -150 0 0 {name=l41 lab=ib_c6}
C {devices/lab_pin.sym} 800 -90 0 0 {name=l42 lab=vss}
T {wire to comparator} 820 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M7 L=8 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l43 lab=ib_c7}
C {devices/lab_pin.sym} 980 0 0 0 {name=l44 lab=ibias}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l46 lab=vss}
T {4 units, 200 nA} 1040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -120 0 0 {name=C7 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -150 0 0 {name=l47 lab=ib_c7}
C {devices/lab_pin.sym} 1000 -90 0 0 {name=l48 lab=vss}
T {wire to comparator} 1020 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 300 0 0 {name=M8 L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 270 0 0 {name=l49 lab=ib_p1}
C {devices/lab_pin.sym} -220 300 0 0 {name=l50 lab=ibias}
C {devices/lab_pin.sym} -180 330 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} -180 300 0 0 {name=l52 lab=vss}
T {1 unit, 50 nA} -160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 180 0 0 {name=C8 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 150 0 0 {name=l53 lab=ib_p1}
C {devices/lab_pin.sym} -200 210 0 0 {name=l54 lab=vss}
T {wire to pulse generator} -180 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M9 L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l55 lab=ib_p2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l56 lab=ibias}
C {devices/lab_pin.sym} 20 330 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l58 lab=vss}
T {1 unit, 50 nA} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 180 0 0 {name=C9 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 150 0 0 {name=l59 lab=ib_p2}
C {devices/lab_pin.sym} 0 210 0 0 {name=l60 lab=vss}
T {wire to pulse generator} 20 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M10 L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l61 lab=ib_p3}
C {devices/lab_pin.sym} 180 300 0 0 {name=l62 lab=ibias}
C {devices/lab_pin.sym} 220 330 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 220 300 0 0 {name=l64 lab=vss}
T {1 unit, 50 nA} 240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 180 0 0 {name=C10 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 150 0 0 {name=l65 lab=ib_p3}
C {devices/lab_pin.sym} 200 210 0 0 {name=l66 lab=vss}
T {wire to pulse generator} 220 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M11 L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l67 lab=ib_p4}
C {devices/lab_pin.sym} 380 300 0 0 {name=l68 lab=ibias}
C {devices/lab_pin.sym} 420 330 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l70 lab=vss}
T {1 unit, 50 nA} 440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 180 0 0 {name=C11 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 150 0 0 {name=l71 lab=ib_p4}
C {devices/lab_pin.sym} 400 210 0 0 {name=l72 lab=vss}
T {wire to pulse generator} 420 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M12 L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l73 lab=ib_p5}
C {devices/lab_pin.sym} 580 300 0 0 {name=l74 lab=ibias}
C {devices/lab_pin.sym} 620 330 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l76 lab=vss}
T {1 unit, 50 nA} 640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 180 0 0 {name=C12 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 150 0 0 {name=l77 lab=ib_p5}
C {devices/lab_pin.sym} 600 210 0 0 {name=l78 lab=vss}
T {wire to pulse generator} 620 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M13 L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l79 lab=ib_p6}
C {devices/lab_pin.sym} 780 300 0 0 {name=l80 lab=ibias}
C {devices/lab_pin.sym} 820 330 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l82 lab=vss}
T {1 unit, 50 nA} 840 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 180 0 0 {name=C13 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 150 0 0 {name=l83 lab=ib_p6}
C {devices/lab_pin.sym} 800 210 0 0 {name=l84 lab=vss}
T {wire to pulse generator} 820 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M14 L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l85 lab=ib_p7}
C {devices/lab_pin.sym} 980 300 0 0 {name=l86 lab=ibias}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l88 lab=vss}
T {1 unit, 50 nA} 1040 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 180 0 0 {name=C14 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 150 0 0 {name=l89 lab=ib_p7}
C {devices/lab_pin.sym} 1000 210 0 0 {name=l90 lab=vss}
T {wire to pulse generator} 1020 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M15 L=8 W=1 nf=1 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l91 lab=ib_dac}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l92 lab=ibias}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l94 lab=vss}
T {6 units, 300 nA} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -120 0 0 {name=C15 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -150 0 0 {name=l95 lab=ib_dac}
C {devices/lab_pin.sym} 1200 -90 0 0 {name=l96 lab=vss}
T {wire to ring DAC} 1220 -140 0 0 0.2 0.2 {}
