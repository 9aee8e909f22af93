v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {or_tree.sch  balanced 7-input OR for hit} -300 -400 0 0 0.5 0.5 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=p1}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=p2}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=p3}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=p4}
C {devices/ipin.sym} -300 -140 0 0 {name=p5 lab=p5}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=p6}
C {devices/ipin.sym} -300 -60 0 0 {name=p7 lab=p7}
C {devices/opin.sym} -300 -20 0 0 {name=p8 lab=hit}
C {devices/iopin.sym} -300 20 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 60 0 0 {name=p10 lab=vss}
T {first level, NOR2} -60 -150 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA11 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=A1_s1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=p1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2x for series pull-up} -100 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPA12 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l5 lab=A1_s1}
C {devices/lab_pin.sym} 20 250 0 1 {name=l6 lab=any1_b}
C {devices/lab_pin.sym} -20 220 0 0 {name=l7 lab=p2}
C {devices/lab_pin.sym} 20 220 0 1 {name=l8 lab=vdd}
T {2x for series pull-up} -100 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MNA11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l9 lab=any1_b}
C {devices/lab_pin.sym} 440 30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 400 0 0 0 {name=l11 lab=p1}
C {devices/lab_pin.sym} 440 0 0 1 {name=l12 lab=vss}
T {fast fall on p rise} 320 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=MNA12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 190 0 1 {name=l13 lab=any1_b}
C {devices/lab_pin.sym} 440 250 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 400 220 0 0 {name=l15 lab=p2}
C {devices/lab_pin.sym} 440 220 0 1 {name=l16 lab=vss}
T {fast fall on p rise} 320 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MPA21 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 860 30 0 1 {name=l18 lab=A2_s1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l19 lab=p3}
C {devices/lab_pin.sym} 860 0 0 1 {name=l20 lab=vdd}
T {2x for series pull-up} 740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=MPA22 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 190 0 1 {name=l21 lab=A2_s1}
C {devices/lab_pin.sym} 860 250 0 1 {name=l22 lab=any2_b}
C {devices/lab_pin.sym} 820 220 0 0 {name=l23 lab=p4}
C {devices/lab_pin.sym} 860 220 0 1 {name=l24 lab=vdd}
T {2x for series pull-up} 740 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MNA21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l25 lab=any2_b}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l27 lab=p3}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l28 lab=vss}
T {fast fall on p rise} 1160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 0 0 {name=MNA22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l29 lab=any2_b}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l31 lab=p4}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l32 lab=vss}
T {fast fall on p rise} 1160 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MPA31 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l34 lab=A3_s1}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l35 lab=p5}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l36 lab=vdd}
T {2x for series pull-up} 1580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 220 0 0 {name=MPA32 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l37 lab=A3_s1}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l38 lab=any3_b}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l39 lab=p6}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l40 lab=vdd}
T {2x for series pull-up} 1580 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNA31 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l41 lab=any3_b}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l43 lab=p5}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l44 lab=vss}
T {fast fall on p rise} 2000 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=MNA32 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l45 lab=any3_b}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l47 lab=p6}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l48 lab=vss}
T {fast fall on p rise} 2000 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=MPA41 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l50 lab=A4_s1}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l51 lab=p7}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l52 lab=vdd}
T {2x for series pull-up} 2420 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 220 0 0 {name=MPA42 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 190 0 1 {name=l53 lab=A4_s1}
C {devices/lab_pin.sym} 2540 250 0 1 {name=l54 lab=any4_b}
C {devices/lab_pin.sym} 2500 220 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2540 220 0 1 {name=l56 lab=vdd}
T {2x for series pull-up} 2420 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 0 0 0 {name=MNA41 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2960 -30 0 1 {name=l57 lab=any4_b}
C {devices/lab_pin.sym} 2960 30 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l59 lab=p7}
C {devices/lab_pin.sym} 2960 0 0 1 {name=l60 lab=vss}
T {fast fall on p rise} 2840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 220 0 0 {name=MNA42 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2960 190 0 1 {name=l61 lab=any4_b}
C {devices/lab_pin.sym} 2960 250 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2920 220 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2960 220 0 1 {name=l64 lab=vss}
T {fast fall on p rise} 2840 265 0 0 0.2 0.2 {}
T {second level, NAND4} -60 550 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPB1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 20 730 0 1 {name=l66 lab=hit_pre}
C {devices/lab_pin.sym} -20 700 0 0 {name=l67 lab=any1_b}
C {devices/lab_pin.sym} 20 700 0 1 {name=l68 lab=vdd}
T {one pfet raises hit_pre} -100 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 920 0 0 {name=MPB2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 890 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 20 950 0 1 {name=l70 lab=hit_pre}
C {devices/lab_pin.sym} -20 920 0 0 {name=l71 lab=any2_b}
C {devices/lab_pin.sym} 20 920 0 1 {name=l72 lab=vdd}
T {one pfet raises hit_pre} -100 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1140 0 0 {name=MPB3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l74 lab=hit_pre}
C {devices/lab_pin.sym} -20 1140 0 0 {name=l75 lab=any3_b}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l76 lab=vdd}
T {one pfet raises hit_pre} -100 1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1360 0 0 {name=MPB4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 20 1390 0 1 {name=l78 lab=hit_pre}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l79 lab=any4_b}
C {devices/lab_pin.sym} 20 1360 0 1 {name=l80 lab=vdd}
T {one pfet raises hit_pre} -100 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 700 0 0 {name=MNB1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 670 0 1 {name=l81 lab=hit_pre}
C {devices/lab_pin.sym} 440 730 0 1 {name=l82 lab=B_s1}
C {devices/lab_pin.sym} 400 700 0 0 {name=l83 lab=any1_b}
C {devices/lab_pin.sym} 440 700 0 1 {name=l84 lab=vss}
T {4x for stack of four} 320 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 920 0 0 {name=MNB2 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 890 0 1 {name=l85 lab=B_s1}
C {devices/lab_pin.sym} 440 950 0 1 {name=l86 lab=B_s2}
C {devices/lab_pin.sym} 400 920 0 0 {name=l87 lab=any2_b}
C {devices/lab_pin.sym} 440 920 0 1 {name=l88 lab=vss}
T {4x for stack of four} 320 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1140 0 0 {name=MNB3 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1110 0 1 {name=l89 lab=B_s2}
C {devices/lab_pin.sym} 440 1170 0 1 {name=l90 lab=B_s3}
C {devices/lab_pin.sym} 400 1140 0 0 {name=l91 lab=any3_b}
C {devices/lab_pin.sym} 440 1140 0 1 {name=l92 lab=vss}
T {4x for stack of four} 320 1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1360 0 0 {name=MNB4 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1330 0 1 {name=l93 lab=B_s3}
C {devices/lab_pin.sym} 440 1390 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 400 1360 0 0 {name=l95 lab=any4_b}
C {devices/lab_pin.sym} 440 1360 0 1 {name=l96 lab=vss}
T {4x for stack of four} 320 1405 0 0 0.2 0.2 {}
T {hit driver} -60 1690 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1840 0 0 {name=MPC L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1810 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l98 lab=hit_b}
C {devices/lab_pin.sym} -20 1840 0 0 {name=l99 lab=hit_pre}
C {devices/lab_pin.sym} 20 1840 0 1 {name=l100 lab=vdd}
T {sized to drive final stage} -100 1885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2060 0 0 {name=MNC L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l101 lab=hit_b}
C {devices/lab_pin.sym} 20 2090 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} -20 2060 0 0 {name=l103 lab=hit_pre}
C {devices/lab_pin.sym} 20 2060 0 1 {name=l104 lab=vss}
T {sized to drive final stage} -100 2105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1840 0 0 {name=MPD L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1810 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 440 1870 0 1 {name=l106 lab=hit}
C {devices/lab_pin.sym} 400 1840 0 0 {name=l107 lab=hit_b}
C {devices/lab_pin.sym} 440 1840 0 1 {name=l108 lab=vdd}
T {hit rise on 60 fF} 320 1885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2060 0 0 {name=MND L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2030 0 1 {name=l109 lab=hit}
C {devices/lab_pin.sym} 440 2090 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 400 2060 0 0 {name=l111 lab=hit_b}
C {devices/lab_pin.sym} 440 2060 0 1 {name=l112 lab=vss}
T {hit fall on 60 fF} 320 2105 0 0 0.2 0.2 {}
