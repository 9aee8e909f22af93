v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder.sch  reference ladder, eight res_high_po segments} -200 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=top}
C {devices/ipin.sym} -520 -400 0 0 {name=p2 lab=bot}
C {devices/opin.sym} -440 -400 0 0 {name=p3 lab=l1}
C {devices/opin.sym} -360 -400 0 0 {name=p4 lab=l2}
C {devices/opin.sym} -280 -400 0 0 {name=p5 lab=l3}
C {devices/opin.sym} -200 -400 0 0 {name=p6 lab=l4}
C {devices/opin.sym} -120 -400 0 0 {name=p7 lab=l5}
C {devices/opin.sym} -40 -400 0 0 {name=p8 lab=l6}
C {devices/opin.sym} 40 -400 0 0 {name=p9 lab=l7}
C {devices/iopin.sym} 120 -400 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 200 -400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 0 0 0 {name=R1 W=0.69 L=158 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l1 lab=l1}
C {devices/lab_pin.sym} -400 30 0 0 {name=l2 lab=bot}
C {devices/lab_pin.sym} -420 0 0 0 {name=l3 lab=vss}
T {75 kOhm, 2 uA string} -380 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -240 0 0 0 {name=R2 W=0.69 L=158 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -240 -30 0 0 {name=l4 lab=l2}
C {devices/lab_pin.sym} -240 30 0 0 {name=l5 lab=l1}
C {devices/lab_pin.sym} -260 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -80 0 0 0 {name=R3 W=0.69 L=158 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l7 lab=l3}
C {devices/lab_pin.sym} -80 30 0 0 {name=l8 lab=l2}
C {devices/lab_pin.sym} -100 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 80 0 0 0 {name=R4 W=0.69 L=158 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 -30 0 0 {name=l10 lab=l4}
C {devices/lab_pin.sym} 80 30 0 0 {name=l11 lab=l3}
C {devices/lab_pin.sym} 60 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 0 0 0 {name=R5 W=0.69 L=158 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l13 lab=l5}
C {devices/lab_pin.sym} 240 30 0 0 {name=l14 lab=l4}
C {devices/lab_pin.sym} 220 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R6 W=0.69 L=158 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l16 lab=l6}
C {devices/lab_pin.sym} 400 30 0 0 {name=l17 lab=l5}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 0 0 0 {name=R7 W=0.69 L=158 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l19 lab=l7}
C {devices/lab_pin.sym} 560 30 0 0 {name=l20 lab=l6}
C {devices/lab_pin.sym} 540 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=R8 W=0.69 L=158 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l22 lab=top}
C {devices/lab_pin.sym} 720 30 0 0 {name=l23 lab=l7}
C {devices/lab_pin.sym} 700 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -320 160 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -320 130 0 0 {name=l25 lab=l1}
C {devices/lab_pin.sym} -320 190 0 0 {name=l26 lab=vss}
T {tap decoupling, kickback} -300 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 160 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -160 130 0 0 {name=l27 lab=l2}
C {devices/lab_pin.sym} -160 190 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 130 0 0 {name=l29 lab=l3}
C {devices/lab_pin.sym} 0 190 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 160 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 130 0 0 {name=l31 lab=l4}
C {devices/lab_pin.sym} 160 190 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 160 0 0 {name=C5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 0 {name=l33 lab=l5}
C {devices/lab_pin.sym} 320 190 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 160 0 0 {name=C6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 130 0 0 {name=l35 lab=l6}
C {devices/lab_pin.sym} 480 190 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 160 0 0 {name=C7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 130 0 0 {name=l37 lab=l7}
C {devices/lab_pin.sym} 640 190 0 0 {name=l38 lab=vss}
