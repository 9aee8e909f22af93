v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_latch.sch  ring phase latch, transparent while hold low} -600 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -600 -260 0 0 {name=p2 lab=hold}
C {devices/opin.sym} -600 -220 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -600 -180 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -140 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI L=0.19 W=2.3 nf=1 mult=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=dn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=d}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {L 0.19 cuts crowbar, trips near 0.48 vdd} 60 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNI L=0.19 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=dn}
C {devices/lab_pin.sym} 20 130 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 lab=d}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {minimum width, L as the pfet} 60 55 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=MPH L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 380 0 0 {name=l10 lab=holdb}
C {devices/lab_pin.sym} -20 350 0 0 {name=l11 lab=hold}
C {devices/lab_pin.sym} 20 350 0 0 {name=l12 lab=vdd}
T {minimum, local clock} 60 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MNH L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 0 {name=l13 lab=holdb}
C {devices/lab_pin.sym} 20 480 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 450 0 0 {name=l15 lab=hold}
C {devices/lab_pin.sym} 20 450 0 0 {name=l16 lab=vss}
T {minimum, local clock} 60 405 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPT1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l17 lab=dn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l18 lab=m}
C {devices/lab_pin.sym} 280 0 0 0 {name=l19 lab=hold}
C {devices/lab_pin.sym} 320 0 0 0 {name=l20 lab=vdd}
T {pass gate, minimum} 360 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MNT1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l21 lab=m}
C {devices/lab_pin.sym} 320 180 0 0 {name=l22 lab=dn}
C {devices/lab_pin.sym} 280 150 0 0 {name=l23 lab=holdb}
C {devices/lab_pin.sym} 320 150 0 0 {name=l24 lab=vss}
T {pass gate, minimum} 360 105 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPO L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l26 lab=q}
C {devices/lab_pin.sym} 580 0 0 0 {name=l27 lab=m}
C {devices/lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
T {drives logic pin} 660 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNO L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l29 lab=q}
C {devices/lab_pin.sym} 620 130 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 580 100 0 0 {name=l31 lab=m}
C {devices/lab_pin.sym} 620 100 0 0 {name=l32 lab=vss}
T {drives logic pin} 660 55 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 350 0 0 {name=MPF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 320 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 620 380 0 0 {name=l34 lab=f}
C {devices/lab_pin.sym} 580 350 0 0 {name=l35 lab=q}
C {devices/lab_pin.sym} 620 350 0 0 {name=l36 lab=vdd}
T {keeper, minimum} 660 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MNF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 0 {name=l37 lab=f}
C {devices/lab_pin.sym} 620 480 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 580 450 0 0 {name=l39 lab=q}
C {devices/lab_pin.sym} 620 450 0 0 {name=l40 lab=vss}
T {keeper, minimum} 660 405 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPT2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l41 lab=f}
C {devices/lab_pin.sym} 920 30 0 0 {name=l42 lab=m}
C {devices/lab_pin.sym} 880 0 0 0 {name=l43 lab=holdb}
C {devices/lab_pin.sym} 920 0 0 0 {name=l44 lab=vdd}
T {keeper gate, minimum} 960 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MNT2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 120 0 0 {name=l45 lab=m}
C {devices/lab_pin.sym} 920 180 0 0 {name=l46 lab=f}
C {devices/lab_pin.sym} 880 150 0 0 {name=l47 lab=hold}
C {devices/lab_pin.sym} 920 150 0 0 {name=l48 lab=vss}
T {keeper gate, minimum} 960 105 0 0 0.15 0.15 {}
