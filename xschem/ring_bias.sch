v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_bias.sch  starve gate bias for the ring} -600 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=iin}
C {devices/opin.sym} -600 -260 0 0 {name=p2 lab=ibp}
C {devices/opin.sym} -600 -220 0 0 {name=p3 lab=ibn}
C {devices/iopin.sym} -600 -180 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -140 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=iin}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=iin}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {diode for DAC current, W 1 L 4 at high overdrive for matching} 60 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2 L=4 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=ibn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=iin}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {four times the DAC current, 4 units} 360 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MN1 L=1 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l9 lab=ibn}
C {devices/lab_pin.sym} 320 280 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 280 250 0 0 {name=l11 lab=ibn}
C {devices/lab_pin.sym} 320 250 0 0 {name=l12 lab=vss}
T {ibn diode, 4 ring units at the ring's unit current} 360 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MN2 L=1 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l13 lab=ibp}
C {devices/lab_pin.sym} 620 280 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 580 250 0 0 {name=l15 lab=ibn}
C {devices/lab_pin.sym} 620 250 0 0 {name=l16 lab=vss}
T {copy to the pfet diode, 4 units} 660 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP3 L=1 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l18 lab=ibp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l19 lab=ibp}
C {devices/lab_pin.sym} 620 0 0 0 {name=l20 lab=vdd}
T {ibp diode, 4 ring units at the ring's unit current} 660 -45 0 0 0.15 0.15 {}
