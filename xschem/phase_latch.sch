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
T {latch} 0 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MPH L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 780 0 0 {name=l2 lab=holdb}
C {devices/lab_pin.sym} -20 750 0 0 {name=l3 lab=hold}
C {devices/lab_pin.sym} 20 750 0 0 {name=l4 lab=vdd}
T {minimum, local clock} 40 705 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=MNH L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 820 0 0 {name=l5 lab=holdb}
C {devices/lab_pin.sym} 20 880 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 850 0 0 {name=l7 lab=hold}
C {devices/lab_pin.sym} 20 850 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=MPT1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 0 {name=l9 lab=d}
C {devices/lab_pin.sym} 320 780 0 0 {name=l10 lab=m}
C {devices/lab_pin.sym} 280 750 0 0 {name=l11 lab=hold}
C {devices/lab_pin.sym} 320 750 0 0 {name=l12 lab=vdd}
T {pass gate, minimum, fed by a ring tap} 340 705 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 850 0 0 {name=MNT1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 820 0 0 {name=l13 lab=m}
C {devices/lab_pin.sym} 320 880 0 0 {name=l14 lab=d}
C {devices/lab_pin.sym} 280 850 0 0 {name=l15 lab=holdb}
C {devices/lab_pin.sym} 320 850 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=MPO L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 620 780 0 0 {name=l18 lab=q}
C {devices/lab_pin.sym} 580 750 0 0 {name=l19 lab=m}
C {devices/lab_pin.sym} 620 750 0 0 {name=l20 lab=vdd}
T {drives the logic pin} 640 705 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 850 0 0 {name=MNO L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 820 0 0 {name=l21 lab=q}
C {devices/lab_pin.sym} 620 880 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 580 850 0 0 {name=l23 lab=m}
C {devices/lab_pin.sym} 620 850 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 750 0 0 {name=MPF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 720 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 920 780 0 0 {name=l26 lab=f}
C {devices/lab_pin.sym} 880 750 0 0 {name=l27 lab=q}
C {devices/lab_pin.sym} 920 750 0 0 {name=l28 lab=vdd}
T {keeper, minimum} 940 705 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 850 0 0 {name=MNF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 820 0 0 {name=l29 lab=f}
C {devices/lab_pin.sym} 920 880 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 880 850 0 0 {name=l31 lab=q}
C {devices/lab_pin.sym} 920 850 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=MPT2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l33 lab=m}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l34 lab=f}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l35 lab=holdb}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l36 lab=vdd}
T {keeper gate, minimum} 1240 705 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 850 0 0 {name=MNT2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 820 0 0 {name=l37 lab=m}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l38 lab=f}
C {devices/lab_pin.sym} 1180 850 0 0 {name=l39 lab=hold}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l40 lab=vss}
