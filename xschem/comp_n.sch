v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp_n.sch  comparator, nfet_01v8_lvt input pair} -200 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -500 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -500 -500 0 0 {name=p2 lab=inm}
C {devices/ipin.sym} -400 -500 0 0 {name=p3 lab=ib}
C {devices/opin.sym} -300 -500 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -200 -500 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -100 -500 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=M1 L=2 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l4 lab=vdd}
T {bias diode, 200 nA} -360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -300 0 0 {name=M2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -270 0 0 {name=l5 lab=nb}
C {devices/lab_pin.sym} -620 -300 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} -580 -330 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -580 -300 0 0 {name=l8 lab=vdd}
T {100 nA into nfet diode} -560 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 250 0 0 {name=M3 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 220 0 0 {name=l9 lab=nb}
C {devices/lab_pin.sym} -620 250 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} -580 280 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -580 250 0 0 {name=l12 lab=vss}
T {nfet bias diode} -560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 250 0 0 {name=M4 L=2 W=2 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 220 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} -220 250 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} -180 280 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -180 250 0 0 {name=l16 lab=vss}
T {stage 1 tail, 400 nA} -160 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M5 L=2 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 0 {name=l17 lab=tail2}
C {devices/lab_pin.sym} 380 250 0 0 {name=l18 lab=nb}
C {devices/lab_pin.sym} 420 280 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 250 0 0 {name=l20 lab=vss}
T {stage 2 tail, 200 nA} 440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 100 0 0 {name=M6 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 70 0 0 {name=l21 lab=a}
C {devices/lab_pin.sym} -320 100 0 0 {name=l22 lab=inp}
C {devices/lab_pin.sym} -280 130 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} -280 100 0 0 {name=l24 lab=vss}
T {input pair, 8 um2} -260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 100 0 0 {name=M7 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 70 0 0 {name=l25 lab=b}
C {devices/lab_pin.sym} -120 100 0 0 {name=l26 lab=inm}
C {devices/lab_pin.sym} -80 130 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} -80 100 0 0 {name=l28 lab=vss}
T {input pair, 8 um2} -60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -150 0 0 {name=M8 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 -120 0 0 {name=l29 lab=a}
C {devices/lab_pin.sym} -420 -150 0 0 {name=l30 lab=a}
C {devices/lab_pin.sym} -380 -180 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} -380 -150 0 0 {name=l32 lab=vdd}
T {diode load, 16 um2} -360 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=M9 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l33 lab=b}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l34 lab=b}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l36 lab=vdd}
T {diode load, 16 um2} 40 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -250 -150 0 0 {name=M10 L=4 W=2.8 nf=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -230 -120 0 0 {name=l37 lab=a}
C {devices/lab_pin.sym} -270 -150 0 0 {name=l38 lab=b}
C {devices/lab_pin.sym} -230 -180 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} -230 -150 0 0 {name=l40 lab=vdd}
T {cross pair, ratio 0.7} -210 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -150 -300 0 0 {name=M11 L=4 W=2.8 nf=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -130 -270 0 0 {name=l41 lab=b}
C {devices/lab_pin.sym} -170 -300 0 0 {name=l42 lab=a}
C {devices/lab_pin.sym} -130 -330 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} -130 -300 0 0 {name=l44 lab=vdd}
T {cross pair, ratio 0.7} -110 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 550 0 0 {name=M12a L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 520 0 0 {name=l45 lab=hd_1}
C {devices/lab_pin.sym} -820 550 0 0 {name=l46 lab=nb}
C {devices/lab_pin.sym} -780 580 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} -780 550 0 0 {name=l48 lab=vss}
T {series stack, 20 nA} -760 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -950 550 0 0 {name=M12b L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -930 520 0 0 {name=l49 lab=hd_2}
C {devices/lab_pin.sym} -970 550 0 0 {name=l50 lab=nb}
C {devices/lab_pin.sym} -930 580 0 0 {name=l51 lab=hd_1}
C {devices/lab_pin.sym} -930 550 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1100 550 0 0 {name=M12c L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 520 0 0 {name=l53 lab=hd_3}
C {devices/lab_pin.sym} -1120 550 0 0 {name=l54 lab=nb}
C {devices/lab_pin.sym} -1080 580 0 0 {name=l55 lab=hd_2}
C {devices/lab_pin.sym} -1080 550 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1250 550 0 0 {name=M12d L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1230 520 0 0 {name=l57 lab=hd_4}
C {devices/lab_pin.sym} -1270 550 0 0 {name=l58 lab=nb}
C {devices/lab_pin.sym} -1230 580 0 0 {name=l59 lab=hd_3}
C {devices/lab_pin.sym} -1230 550 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1400 550 0 0 {name=M12e L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 520 0 0 {name=l61 lab=hd}
C {devices/lab_pin.sym} -1420 550 0 0 {name=l62 lab=nb}
C {devices/lab_pin.sym} -1380 580 0 0 {name=l63 lab=hd_4}
C {devices/lab_pin.sym} -1380 550 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -800 -300 0 0 {name=M13 L=2 W=2 nf=1 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -270 0 0 {name=l65 lab=hd}
C {devices/lab_pin.sym} -820 -300 0 0 {name=l66 lab=hd}
C {devices/lab_pin.sym} -780 -330 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} -780 -300 0 0 {name=l68 lab=vdd}
T {divides the stack current by 5} -760 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -300 0 0 {name=M14 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -270 0 0 {name=l69 lab=hn}
C {devices/lab_pin.sym} -1020 -300 0 0 {name=l70 lab=hd}
C {devices/lab_pin.sym} -980 -330 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} -980 -300 0 0 {name=l72 lab=vdd}
T {4 nA, folded down to the sinks; 1.2 to 1.8 mV of hysteresis over the crossed corners} -960 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 400 0 0 {name=M25 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 370 0 0 {name=l73 lab=hn}
C {devices/lab_pin.sym} -1020 400 0 0 {name=l74 lab=hn}
C {devices/lab_pin.sym} -980 430 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} -980 400 0 0 {name=l76 lab=vss}
T {sink mirror diode} -960 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 400 0 0 {name=M26 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 370 0 0 {name=l85 lab=hyst_a}
C {devices/lab_pin.sym} -1220 400 0 0 {name=l86 lab=hn}
C {devices/lab_pin.sym} -1180 430 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} -1180 400 0 0 {name=l88 lab=vss}
T {sink for side a, 4 nA; a sits near vdd, so a sink has over 1 V of room where a source above a had 0.1 V} -1160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 400 0 0 {name=M27 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 370 0 0 {name=l89 lab=hyst_b}
C {devices/lab_pin.sym} -1420 400 0 0 {name=l90 lab=hn}
C {devices/lab_pin.sym} -1380 430 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} -1380 400 0 0 {name=l92 lab=vss}
T {sink for side b, 4 nA} -1360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 250 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 220 0 0 {name=l77 lab=a}
C {devices/lab_pin.sym} -1220 250 0 0 {name=l78 lab=first}
C {devices/lab_pin.sym} -1180 280 0 0 {name=l79 lab=hyst_a}
C {devices/lab_pin.sym} -1180 250 0 0 {name=l80 lab=vss}
T {on while out high} -1160 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 250 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 220 0 0 {name=l81 lab=b}
C {devices/lab_pin.sym} -1420 250 0 0 {name=l82 lab=s2}
C {devices/lab_pin.sym} -1380 280 0 0 {name=l83 lab=hyst_b}
C {devices/lab_pin.sym} -1380 250 0 0 {name=l84 lab=vss}
T {on while out low} -1360 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M15 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l85 lab=c}
C {devices/lab_pin.sym} 280 100 0 0 {name=l86 lab=a}
C {devices/lab_pin.sym} 320 130 0 0 {name=l87 lab=tail2}
C {devices/lab_pin.sym} 320 100 0 0 {name=l88 lab=vss}
T {stage 2 pair, 8 um2} 340 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M16 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l89 lab=d}
C {devices/lab_pin.sym} 480 100 0 0 {name=l90 lab=b}
C {devices/lab_pin.sym} 520 130 0 0 {name=l91 lab=tail2}
C {devices/lab_pin.sym} 520 100 0 0 {name=l92 lab=vss}
T {stage 2 pair, 8 um2} 540 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=M17 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l93 lab=c}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l94 lab=c}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l96 lab=vdd}
T {mirror diode, 8 um2} 340 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=M18 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l97 lab=d}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l98 lab=d}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l100 lab=vdd}
T {mirror diode, 8 um2} 540 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=M19 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l101 lab=s2}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l102 lab=c}
C {devices/lab_pin.sym} 720 -180 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l104 lab=vdd}
T {output pull-up, 8 um2} 740 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=M20 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -120 0 0 {name=l105 lab=e}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l106 lab=d}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l108 lab=vdd}
T {folds side d down} 940 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M21 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l109 lab=e}
C {devices/lab_pin.sym} 880 100 0 0 {name=l110 lab=e}
C {devices/lab_pin.sym} 920 130 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 920 100 0 0 {name=l112 lab=vss}
T {mirror diode, 8 um2} 940 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=M22 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 220 0 0 {name=l113 lab=s2}
C {devices/lab_pin.sym} 680 250 0 0 {name=l114 lab=e}
C {devices/lab_pin.sym} 720 280 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 720 250 0 0 {name=l116 lab=vss}
T {output pull-down, 8 um2} 740 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -20 0 0 {name=C1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -50 0 0 {name=l117 lab=out}
C {devices/lab_pin.sym} 1400 10 0 0 {name=l118 lab=vss}
T {out wire to pulse generator} 1420 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=M30 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l119 lab=first}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l120 lab=s2}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l122 lab=vdd}
T {trip near mid-rail} 1240 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M31 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l123 lab=first}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l124 lab=s2}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l126 lab=vss}
T {long L, low crowbar} 1240 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l300 lab=vdd}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l301 lab=sp}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l302 lab=first}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l303 lab=vdd}
T {Schmitt stack, snaps slow edges} 1440 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -50 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -80 0 0 {name=l304 lab=sp}
C {devices/lab_pin.sym} 1420 -20 0 0 {name=l305 lab=snap}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l306 lab=first}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l307 lab=vdd}
T {Schmitt stack} 1440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -150 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -180 0 0 {name=l308 lab=sp}
C {devices/lab_pin.sym} 1620 -120 0 0 {name=l309 lab=vss}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l310 lab=snap}
C {devices/lab_pin.sym} 1620 -150 0 0 {name=l311 lab=vdd}
T {feedback, thresholds near 0.6 and 1.2 V} 1640 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l312 lab=sn}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l313 lab=vss}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l314 lab=first}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l315 lab=vss}
T {Schmitt stack} 1440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l316 lab=snap}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l317 lab=sn}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l318 lab=first}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l319 lab=vss}
T {Schmitt stack} 1440 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l320 lab=vdd}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l321 lab=sn}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l322 lab=snap}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l323 lab=vss}
T {feedback, thresholds near 0.6 and 1.2 V} 1640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -150 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -180 0 0 {name=l324 lab=vdd}
C {devices/lab_pin.sym} 1820 -120 0 0 {name=l325 lab=out}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l326 lab=snap}
C {devices/lab_pin.sym} 1820 -150 0 0 {name=l327 lab=vdd}
T {output driver, pulse generator and encoder} 1840 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l328 lab=out}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l329 lab=vss}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l330 lab=snap}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l331 lab=vss}
T {output driver} 1840 80 0 0 0.2 0.2 {}
