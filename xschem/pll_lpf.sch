v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pll_lpf.sch    second-order passive loop filter
------------------------------------------------------------} -440 -500 0 0 0.35 0.35 {}
C {iopin.sym} -400 -250 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=VSS}
T {Zero resistor} -40 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R1 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l1 lab=VCTRL}
C {lab_pin.sym} 0 230 0 1 {name=l2 lab=RZ1}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=VSS}
T {3.2 kohm unit, 10 for 32 kohm} 40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R2 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 1 {name=l4 lab=RZ1}
C {lab_pin.sym} 400 230 0 1 {name=l5 lab=RZ2}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=VSS}
T {3.2 kohm unit, 10 for 32 kohm} 440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=R3 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 1 {name=l7 lab=RZ2}
C {lab_pin.sym} 800 230 0 1 {name=l8 lab=RZ3}
C {lab_pin.sym} 780 200 0 0 {name=l9 lab=VSS}
T {3.2 kohm unit, 10 for 32 kohm} 840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=R4 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 1 {name=l10 lab=RZ3}
C {lab_pin.sym} 1200 230 0 1 {name=l11 lab=RZ4}
C {lab_pin.sym} 1180 200 0 0 {name=l12 lab=VSS}
T {3.2 kohm unit, 10 for 32 kohm} 1240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=R5 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 0 1 {name=l13 lab=RZ4}
C {lab_pin.sym} 1600 230 0 1 {name=l14 lab=RZ5}
C {lab_pin.sym} 1580 200 0 0 {name=l15 lab=VSS}
T {3.2 kohm unit, 10 for 32 kohm} 1640 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=R6 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 0 1 {name=l16 lab=RZ5}
C {lab_pin.sym} 2000 230 0 1 {name=l17 lab=RZ6}
C {lab_pin.sym} 1980 200 0 0 {name=l18 lab=VSS}
T {3.2 kohm unit, 10 for 32 kohm} 2040 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 200 0 0 {name=R7 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 170 0 1 {name=l19 lab=RZ6}
C {lab_pin.sym} 2400 230 0 1 {name=l20 lab=RZ7}
C {lab_pin.sym} 2380 200 0 0 {name=l21 lab=VSS}
T {3.2 kohm unit, 10 for 32 kohm} 2440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 200 0 0 {name=R8 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 170 0 1 {name=l22 lab=RZ7}
C {lab_pin.sym} 2800 230 0 1 {name=l23 lab=RZ8}
C {lab_pin.sym} 2780 200 0 0 {name=l24 lab=VSS}
T {3.2 kohm unit, 10 for 32 kohm} 2840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=R9 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 450 0 1 {name=l25 lab=RZ8}
C {lab_pin.sym} 0 510 0 1 {name=l26 lab=RZ9}
C {lab_pin.sym} -20 480 0 0 {name=l27 lab=VSS}
T {3.2 kohm unit, 10 for 32 kohm} 40 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 480 0 0 {name=R10 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 450 0 1 {name=l32 lab=RZ9}
C {lab_pin.sym} 400 510 0 1 {name=l33 lab=ZERO}
C {lab_pin.sym} 380 480 0 0 {name=l34 lab=VSS}
T {3.2 kohm unit, 10 for 32 kohm} 440 525 0 0 0.2 0.2 {}
T {Capacitors} -40 840 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 960 0 0 {name=C1 model=cap_mim_m3_1 W=30.2 L=30.2 MF=8 spiceprefix=X}
C {lab_pin.sym} 0 930 0 1 {name=l28 lab=ZERO}
C {lab_pin.sym} 0 990 0 1 {name=l29 lab=VSS}
T {8 x 1.84 pF, 14.7 pF} 40 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 960 0 0 {name=C2 model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 930 0 1 {name=l30 lab=VCTRL}
C {lab_pin.sym} 400 990 0 1 {name=l31 lab=VSS}
T {0.2 pF, node adds about 0.5 pF} 440 1005 0 0 0.2 0.2 {}
