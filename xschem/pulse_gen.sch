v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulse_gen.sch  edge pulse generator, current-starved delay} -300 -400 0 0 0.5 0.5 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=c}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=ib}
C {devices/opin.sym} -300 -220 0 0 {name=p3 lab=p}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=vss}
T {bias mirrors} -60 -150 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {long L, 50 nA diode} -100 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MP2 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 20 250 0 1 {name=l6 lab=nbias}
C {devices/lab_pin.sym} -20 220 0 0 {name=l7 lab=ib}
C {devices/lab_pin.sym} 20 220 0 1 {name=l8 lab=vdd}
T {1:1 copy for nfet side} -100 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MN1 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l9 lab=nbias}
C {devices/lab_pin.sym} 440 30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 400 0 0 0 {name=l11 lab=nbias}
C {devices/lab_pin.sym} 440 0 0 1 {name=l12 lab=vss}
T {long L nfet diode} 320 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l13 lab=nbias}
C {devices/lab_pin.sym} 840 30 0 1 {name=l14 lab=vss}
T {holds nfet gate on edges} 740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 220 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 190 0 1 {name=l15 lab=ib}
C {devices/lab_pin.sym} 840 250 0 1 {name=l16 lab=vdd}
T {holds pfet gate on edges} 740 265 0 0 0.2 0.2 {}
T {delay cell} -60 550 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MP3 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 730 0 1 {name=l18 lab=starve_p}
C {devices/lab_pin.sym} -20 700 0 0 {name=l19 lab=ib}
C {devices/lab_pin.sym} 20 700 0 1 {name=l20 lab=vdd}
T {short L, 4x diode current} -100 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 920 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 890 0 1 {name=l21 lab=starve_p}
C {devices/lab_pin.sym} 20 950 0 1 {name=l22 lab=slow}
C {devices/lab_pin.sym} -20 920 0 0 {name=l23 lab=c}
C {devices/lab_pin.sym} 20 920 0 1 {name=l24 lab=vdd}
T {minimum switch} -100 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 700 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 670 0 1 {name=l25 lab=slow}
C {devices/lab_pin.sym} 440 730 0 1 {name=l26 lab=starve_n}
C {devices/lab_pin.sym} 400 700 0 0 {name=l27 lab=c}
C {devices/lab_pin.sym} 440 700 0 1 {name=l28 lab=vss}
T {minimum switch} 320 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 920 0 0 {name=MN3 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 890 0 1 {name=l29 lab=starve_n}
C {devices/lab_pin.sym} 440 950 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 400 920 0 0 {name=l31 lab=nbias}
C {devices/lab_pin.sym} 440 920 0 1 {name=l32 lab=vss}
T {short L, 4x diode current} 320 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 700 0 0 {name=C1 model=cap_mim_m3_1 W=1.65 L=1.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 670 0 1 {name=l33 lab=slow}
C {devices/lab_pin.sym} 840 730 0 1 {name=l34 lab=vss}
T {sets 40 ns with starve} 740 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 700 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1280 730 0 1 {name=l36 lab=late}
C {devices/lab_pin.sym} 1240 700 0 0 {name=l37 lab=slow}
C {devices/lab_pin.sym} 1280 700 0 1 {name=l38 lab=vdd}
T {trip near mid-supply} 1160 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 920 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 890 0 1 {name=l39 lab=late}
C {devices/lab_pin.sym} 1280 950 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1240 920 0 0 {name=l41 lab=slow}
C {devices/lab_pin.sym} 1280 920 0 1 {name=l42 lab=vss}
T {small gate load} 1160 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 700 0 0 {name=MP6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 670 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1700 730 0 1 {name=l44 lab=late_b}
C {devices/lab_pin.sym} 1660 700 0 0 {name=l45 lab=late}
C {devices/lab_pin.sym} 1700 700 0 1 {name=l46 lab=vdd}
T {minimum, light load} 1580 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 920 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 890 0 1 {name=l47 lab=late_b}
C {devices/lab_pin.sym} 1700 950 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1660 920 0 0 {name=l49 lab=late}
C {devices/lab_pin.sym} 1700 920 0 1 {name=l50 lab=vss}
T {minimum, light load} 1580 965 0 0 0.2 0.2 {}
T {edge XOR} -60 1250 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MP7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l52 lab=c_b}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l53 lab=c}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l54 lab=vdd}
T {minimum, light load} -100 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1620 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l55 lab=c_b}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} -20 1620 0 0 {name=l57 lab=c}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l58 lab=vss}
T {minimum, light load} -100 1665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1400 0 0 {name=MP8 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1370 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 440 1430 0 1 {name=l60 lab=xp}
C {devices/lab_pin.sym} 400 1400 0 0 {name=l61 lab=c}
C {devices/lab_pin.sym} 440 1400 0 1 {name=l62 lab=vdd}
T {2x for series pull-up} 320 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1620 0 0 {name=MP9 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1590 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 440 1650 0 1 {name=l64 lab=xp}
C {devices/lab_pin.sym} 400 1620 0 0 {name=l65 lab=late_b}
C {devices/lab_pin.sym} 440 1620 0 1 {name=l66 lab=vdd}
T {2x for series pull-up} 320 1665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1400 0 0 {name=MP10 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1370 0 1 {name=l67 lab=xp}
C {devices/lab_pin.sym} 860 1430 0 1 {name=l68 lab=p_b}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l69 lab=c_b}
C {devices/lab_pin.sym} 860 1400 0 1 {name=l70 lab=vdd}
T {2x for series pull-up} 740 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1620 0 0 {name=MP11 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1590 0 1 {name=l71 lab=xp}
C {devices/lab_pin.sym} 860 1650 0 1 {name=l72 lab=p_b}
C {devices/lab_pin.sym} 820 1620 0 0 {name=l73 lab=late}
C {devices/lab_pin.sym} 860 1620 0 1 {name=l74 lab=vdd}
T {2x for series pull-up} 740 1665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1400 0 0 {name=MN8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1370 0 1 {name=l75 lab=p_b}
C {devices/lab_pin.sym} 1280 1430 0 1 {name=l76 lab=xn1}
C {devices/lab_pin.sym} 1240 1400 0 0 {name=l77 lab=c}
C {devices/lab_pin.sym} 1280 1400 0 1 {name=l78 lab=vss}
T {2x for series pull-down} 1160 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1620 0 0 {name=MN9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1590 0 1 {name=l79 lab=xn1}
C {devices/lab_pin.sym} 1280 1650 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1240 1620 0 0 {name=l81 lab=late_b}
C {devices/lab_pin.sym} 1280 1620 0 1 {name=l82 lab=vss}
T {2x for series pull-down} 1160 1665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1400 0 0 {name=MN10 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1370 0 1 {name=l83 lab=p_b}
C {devices/lab_pin.sym} 1700 1430 0 1 {name=l84 lab=xn2}
C {devices/lab_pin.sym} 1660 1400 0 0 {name=l85 lab=c_b}
C {devices/lab_pin.sym} 1700 1400 0 1 {name=l86 lab=vss}
T {2x for series pull-down} 1580 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1620 0 0 {name=MN11 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1590 0 1 {name=l87 lab=xn2}
C {devices/lab_pin.sym} 1700 1650 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 1660 1620 0 0 {name=l89 lab=late}
C {devices/lab_pin.sym} 1700 1620 0 1 {name=l90 lab=vss}
T {2x for series pull-down} 1580 1665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1400 0 0 {name=MP12 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1370 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2120 1430 0 1 {name=l92 lab=p}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l93 lab=p_b}
C {devices/lab_pin.sym} 2120 1400 0 1 {name=l94 lab=vdd}
T {drives OR tree and encoder} 2000 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1620 0 0 {name=MN12 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1590 0 1 {name=l95 lab=p}
C {devices/lab_pin.sym} 2120 1650 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 2080 1620 0 0 {name=l97 lab=p_b}
C {devices/lab_pin.sym} 2120 1620 0 1 {name=l98 lab=vss}
T {drives OR tree and encoder} 2000 1665 0 0 0.2 0.2 {}
