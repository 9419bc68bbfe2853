v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pll_div16.sch    CML-to-CMOS converter and TSPC divide-by-16
------------------------------------------------------------} -440 -500 0 0 0.35 0.35 {}
C {iopin.sym} -400 -250 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -170 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -130 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -90 0 0 {name=p5 lab=RSTB}
C {opin.sym} -400 -50 0 0 {name=p6 lab=FB}
T {CML to CMOS} -40 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l1 lab=INP}
C {lab_pin.sym} 0 230 0 1 {name=l2 lab=AP}
T {32 fF coupling} 40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 1 {name=l3 lab=BP}
C {lab_pin.sym} 400 230 0 1 {name=l4 lab=AP}
C {lab_pin.sym} 380 200 0 0 {name=l5 lab=VSS}
T {self bias at the trip point} 440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l6 lab=BP}
C {lab_pin.sym} 780 200 0 0 {name=l7 lab=AP}
C {lab_pin.sym} 820 170 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 820 200 0 1 {name=l9 lab=VDD}
T {input inverter} 840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l10 lab=BP}
C {lab_pin.sym} 1180 200 0 0 {name=l11 lab=AP}
C {lab_pin.sym} 1220 230 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l13 lab=VSS}
T {lvt for gain at ss, -40 C} 1240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l14 lab=BN}
C {lab_pin.sym} 1580 200 0 0 {name=l15 lab=BP}
C {lab_pin.sym} 1620 170 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 1620 200 0 1 {name=l17 lab=VDD}
T {weak cross-coupling} 1640 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l18 lab=BN}
C {lab_pin.sym} 1980 200 0 0 {name=l19 lab=BP}
C {lab_pin.sym} 2020 230 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 2020 200 0 1 {name=l21 lab=VSS}
T {weak cross-coupling} 2040 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 200 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 170 0 1 {name=l22 lab=INN}
C {lab_pin.sym} 2400 230 0 1 {name=l23 lab=AN}
T {32 fF coupling} 2440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 200 0 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 170 0 1 {name=l24 lab=BN}
C {lab_pin.sym} 2800 230 0 1 {name=l25 lab=AN}
C {lab_pin.sym} 2780 200 0 0 {name=l26 lab=VSS}
T {self bias at the trip point} 2840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M5 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l27 lab=BN}
C {lab_pin.sym} -20 480 0 0 {name=l28 lab=AN}
C {lab_pin.sym} 20 450 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 20 480 0 1 {name=l30 lab=VDD}
T {input inverter} 40 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 480 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l31 lab=BN}
C {lab_pin.sym} 380 480 0 0 {name=l32 lab=AN}
C {lab_pin.sym} 420 510 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 420 480 0 1 {name=l34 lab=VSS}
T {lvt for gain at ss, -40 C} 440 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 480 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 510 0 1 {name=l35 lab=BP}
C {lab_pin.sym} 780 480 0 0 {name=l36 lab=BN}
C {lab_pin.sym} 820 450 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 820 480 0 1 {name=l38 lab=VDD}
T {weak cross-coupling} 840 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 480 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l39 lab=BP}
C {lab_pin.sym} 1180 480 0 0 {name=l40 lab=BN}
C {lab_pin.sym} 1220 510 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1220 480 0 1 {name=l42 lab=VSS}
T {weak cross-coupling} 1240 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 480 0 0 {name=M9 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 510 0 1 {name=l43 lab=CK1}
C {lab_pin.sym} 1580 480 0 0 {name=l44 lab=BP}
C {lab_pin.sym} 1620 450 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1620 480 0 1 {name=l46 lab=VDD}
T {drives stage 1 clock, 4 gates} 1640 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 480 0 0 {name=M10 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 450 0 1 {name=l47 lab=CK1}
C {lab_pin.sym} 1980 480 0 0 {name=l48 lab=BP}
C {lab_pin.sym} 2020 510 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 2020 480 0 1 {name=l50 lab=VSS}
T {lvt, full swing at ss, -40 C} 2040 525 0 0 0.2 0.2 {}
T {Reset and output} -40 840 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l51 lab=RST}
C {lab_pin.sym} -20 960 0 0 {name=l52 lab=RSTB}
C {lab_pin.sym} 20 930 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 20 960 0 1 {name=l54 lab=VDD}
T {reset inverter} 40 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l55 lab=RST}
C {lab_pin.sym} 380 960 0 0 {name=l56 lab=RSTB}
C {lab_pin.sym} 420 990 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 420 960 0 1 {name=l58 lab=VSS}
T {reset inverter} 440 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 960 0 0 {name=M13 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 990 0 1 {name=l59 lab=QB4}
C {lab_pin.sym} 780 960 0 0 {name=l60 lab=Q4}
C {lab_pin.sym} 820 930 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 820 960 0 1 {name=l62 lab=VDD}
T {isolates the dynamic node Q} 840 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=M14 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l63 lab=QB4}
C {lab_pin.sym} 1180 960 0 0 {name=l64 lab=Q4}
C {lab_pin.sym} 1220 990 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1220 960 0 1 {name=l66 lab=VSS}
T {isolates the dynamic node Q} 1240 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 960 0 0 {name=M15 L=0.15 W=2.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 990 0 1 {name=l67 lab=FB}
C {lab_pin.sym} 1580 960 0 0 {name=l68 lab=QB4}
C {lab_pin.sym} 1620 930 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1620 960 0 1 {name=l70 lab=VDD}
T {drives the PFD clock pin} 1640 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 960 0 0 {name=M16 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l71 lab=FB}
C {lab_pin.sym} 1980 960 0 0 {name=l72 lab=QB4}
C {lab_pin.sym} 2020 990 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 2020 960 0 1 {name=l74 lab=VSS}
T {drives the PFD clock pin} 2040 1005 0 0 0.2 0.2 {}
T {Toggle stage 1, 2 GHz} -40 1320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=M21 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l75 lab=A1}
C {lab_pin.sym} -20 1440 0 0 {name=l76 lab=Q1}
C {lab_pin.sym} 20 1410 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 20 1440 0 1 {name=l78 lab=VDD}
T {D from Q, 1 um, 2.3 GHz at ss} 40 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1440 0 0 {name=M22 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l79 lab=X1}
C {lab_pin.sym} 380 1440 0 0 {name=l80 lab=CK1}
C {lab_pin.sym} 420 1410 0 1 {name=l81 lab=A1}
C {lab_pin.sym} 420 1440 0 1 {name=l82 lab=VDD}
T {transparent while clock low} 440 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1440 0 0 {name=M23 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1410 0 1 {name=l83 lab=X1}
C {lab_pin.sym} 780 1440 0 0 {name=l84 lab=Q1}
C {lab_pin.sym} 820 1470 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 820 1440 0 1 {name=l86 lab=VSS}
T {input} 840 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1440 0 0 {name=M24 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l87 lab=Y1}
C {lab_pin.sym} 1180 1440 0 0 {name=l88 lab=CK1}
C {lab_pin.sym} 1220 1410 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1220 1440 0 1 {name=l90 lab=VDD}
T {precharge} 1240 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1440 0 0 {name=M25 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1410 0 1 {name=l91 lab=Y1}
C {lab_pin.sym} 1580 1440 0 0 {name=l92 lab=X1}
C {lab_pin.sym} 1620 1470 0 1 {name=l93 lab=B1}
C {lab_pin.sym} 1620 1440 0 1 {name=l94 lab=VSS}
T {evaluate} 1640 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1440 0 0 {name=M26 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1410 0 1 {name=l95 lab=B1}
C {lab_pin.sym} 1980 1440 0 0 {name=l96 lab=CK1}
C {lab_pin.sym} 2020 1470 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 2020 1440 0 1 {name=l98 lab=VSS}
T {evaluate} 2040 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1440 0 0 {name=M27 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l99 lab=C1}
C {lab_pin.sym} 2380 1440 0 0 {name=l100 lab=RST}
C {lab_pin.sym} 2420 1410 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 2420 1440 0 1 {name=l102 lab=VDD}
T {opens the pull-up in reset} 2440 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1440 0 0 {name=M28 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 1 {name=l103 lab=Q1}
C {lab_pin.sym} 2780 1440 0 0 {name=l104 lab=Y1}
C {lab_pin.sym} 2820 1410 0 1 {name=l105 lab=C1}
C {lab_pin.sym} 2820 1440 0 1 {name=l106 lab=VDD}
T {1.5x, two in series} 2840 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1720 0 0 {name=M29 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1690 0 1 {name=l107 lab=Q1}
C {lab_pin.sym} -20 1720 0 0 {name=l108 lab=CK1}
C {lab_pin.sym} 20 1750 0 1 {name=l109 lab=D1}
C {lab_pin.sym} 20 1720 0 1 {name=l110 lab=VSS}
T {output} 40 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1720 0 0 {name=M30 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1690 0 1 {name=l111 lab=D1}
C {lab_pin.sym} 380 1720 0 0 {name=l112 lab=Y1}
C {lab_pin.sym} 420 1750 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 420 1720 0 1 {name=l114 lab=VSS}
T {output} 440 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1720 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1690 0 1 {name=l115 lab=Q1}
C {lab_pin.sym} 780 1720 0 0 {name=l116 lab=RST}
C {lab_pin.sym} 820 1750 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 820 1720 0 1 {name=l118 lab=VSS}
T {holds Q low in reset} 840 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1720 0 0 {name=M32 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1750 0 1 {name=l119 lab=QB1}
C {lab_pin.sym} 1180 1720 0 0 {name=l120 lab=Q1}
C {lab_pin.sym} 1220 1690 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1220 1720 0 1 {name=l122 lab=VDD}
T {isolates the dynamic node Q} 1240 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1720 0 0 {name=M33 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1690 0 1 {name=l123 lab=QB1}
C {lab_pin.sym} 1580 1720 0 0 {name=l124 lab=Q1}
C {lab_pin.sym} 1620 1750 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1620 1720 0 1 {name=l126 lab=VSS}
T {isolates the dynamic node Q} 1640 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1720 0 0 {name=M34 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1750 0 1 {name=l127 lab=CK2}
C {lab_pin.sym} 1980 1720 0 0 {name=l128 lab=QB1}
C {lab_pin.sym} 2020 1690 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 2020 1720 0 1 {name=l130 lab=VDD}
T {full-swing clock, next stage} 2040 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1720 0 0 {name=M35 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1690 0 1 {name=l131 lab=CK2}
C {lab_pin.sym} 2380 1720 0 0 {name=l132 lab=QB1}
C {lab_pin.sym} 2420 1750 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 2420 1720 0 1 {name=l134 lab=VSS}
T {full-swing clock, next stage} 2440 1765 0 0 0.2 0.2 {}
T {Toggle stage 2} -40 2080 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M41 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l135 lab=A2}
C {lab_pin.sym} -20 2200 0 0 {name=l136 lab=Q2}
C {lab_pin.sym} 20 2170 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 20 2200 0 1 {name=l138 lab=VDD}
T {D from Q, 0.64 um, half the rate} 40 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2200 0 0 {name=M42 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2230 0 1 {name=l139 lab=X2}
C {lab_pin.sym} 380 2200 0 0 {name=l140 lab=CK2}
C {lab_pin.sym} 420 2170 0 1 {name=l141 lab=A2}
C {lab_pin.sym} 420 2200 0 1 {name=l142 lab=VDD}
T {transparent while clock low} 440 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2200 0 0 {name=M43 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2170 0 1 {name=l143 lab=X2}
C {lab_pin.sym} 780 2200 0 0 {name=l144 lab=Q2}
C {lab_pin.sym} 820 2230 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 820 2200 0 1 {name=l146 lab=VSS}
T {input} 840 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2200 0 0 {name=M44 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2230 0 1 {name=l147 lab=Y2}
C {lab_pin.sym} 1180 2200 0 0 {name=l148 lab=CK2}
C {lab_pin.sym} 1220 2170 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 1220 2200 0 1 {name=l150 lab=VDD}
T {precharge} 1240 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2200 0 0 {name=M45 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2170 0 1 {name=l151 lab=Y2}
C {lab_pin.sym} 1580 2200 0 0 {name=l152 lab=X2}
C {lab_pin.sym} 1620 2230 0 1 {name=l153 lab=B2}
C {lab_pin.sym} 1620 2200 0 1 {name=l154 lab=VSS}
T {evaluate} 1640 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2200 0 0 {name=M46 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2170 0 1 {name=l155 lab=B2}
C {lab_pin.sym} 1980 2200 0 0 {name=l156 lab=CK2}
C {lab_pin.sym} 2020 2230 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 2020 2200 0 1 {name=l158 lab=VSS}
T {evaluate} 2040 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2200 0 0 {name=M47 L=0.15 W=0.96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2230 0 1 {name=l159 lab=C2}
C {lab_pin.sym} 2380 2200 0 0 {name=l160 lab=RST}
C {lab_pin.sym} 2420 2170 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 2420 2200 0 1 {name=l162 lab=VDD}
T {opens the pull-up in reset} 2440 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2200 0 0 {name=M48 L=0.15 W=0.96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2230 0 1 {name=l163 lab=Q2}
C {lab_pin.sym} 2780 2200 0 0 {name=l164 lab=Y2}
C {lab_pin.sym} 2820 2170 0 1 {name=l165 lab=C2}
C {lab_pin.sym} 2820 2200 0 1 {name=l166 lab=VDD}
T {1.5x, two in series} 2840 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2480 0 0 {name=M49 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2450 0 1 {name=l167 lab=Q2}
C {lab_pin.sym} -20 2480 0 0 {name=l168 lab=CK2}
C {lab_pin.sym} 20 2510 0 1 {name=l169 lab=D2}
C {lab_pin.sym} 20 2480 0 1 {name=l170 lab=VSS}
T {output} 40 2525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2480 0 0 {name=M50 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2450 0 1 {name=l171 lab=D2}
C {lab_pin.sym} 380 2480 0 0 {name=l172 lab=Y2}
C {lab_pin.sym} 420 2510 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 420 2480 0 1 {name=l174 lab=VSS}
T {output} 440 2525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2480 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2450 0 1 {name=l175 lab=Q2}
C {lab_pin.sym} 780 2480 0 0 {name=l176 lab=RST}
C {lab_pin.sym} 820 2510 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 820 2480 0 1 {name=l178 lab=VSS}
T {holds Q low in reset} 840 2525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2480 0 0 {name=M52 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2510 0 1 {name=l179 lab=QB2}
C {lab_pin.sym} 1180 2480 0 0 {name=l180 lab=Q2}
C {lab_pin.sym} 1220 2450 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 1220 2480 0 1 {name=l182 lab=VDD}
T {isolates the dynamic node Q} 1240 2525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2480 0 0 {name=M53 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2450 0 1 {name=l183 lab=QB2}
C {lab_pin.sym} 1580 2480 0 0 {name=l184 lab=Q2}
C {lab_pin.sym} 1620 2510 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 1620 2480 0 1 {name=l186 lab=VSS}
T {isolates the dynamic node Q} 1640 2525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2480 0 0 {name=M54 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2510 0 1 {name=l187 lab=CK3}
C {lab_pin.sym} 1980 2480 0 0 {name=l188 lab=QB2}
C {lab_pin.sym} 2020 2450 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 2020 2480 0 1 {name=l190 lab=VDD}
T {full-swing clock, next stage} 2040 2525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2480 0 0 {name=M55 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2450 0 1 {name=l191 lab=CK3}
C {lab_pin.sym} 2380 2480 0 0 {name=l192 lab=QB2}
C {lab_pin.sym} 2420 2510 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 2420 2480 0 1 {name=l194 lab=VSS}
T {full-swing clock, next stage} 2440 2525 0 0 0.2 0.2 {}
T {Toggle stage 3} -40 2840 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2960 0 0 {name=M61 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2990 0 1 {name=l195 lab=A3}
C {lab_pin.sym} -20 2960 0 0 {name=l196 lab=Q3}
C {lab_pin.sym} 20 2930 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 20 2960 0 1 {name=l198 lab=VDD}
T {D from Q, 0.64 um, half the rate} 40 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2960 0 0 {name=M62 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2990 0 1 {name=l199 lab=X3}
C {lab_pin.sym} 380 2960 0 0 {name=l200 lab=CK3}
C {lab_pin.sym} 420 2930 0 1 {name=l201 lab=A3}
C {lab_pin.sym} 420 2960 0 1 {name=l202 lab=VDD}
T {transparent while clock low} 440 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2960 0 0 {name=M63 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2930 0 1 {name=l203 lab=X3}
C {lab_pin.sym} 780 2960 0 0 {name=l204 lab=Q3}
C {lab_pin.sym} 820 2990 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 820 2960 0 1 {name=l206 lab=VSS}
T {input} 840 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2960 0 0 {name=M64 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2990 0 1 {name=l207 lab=Y3}
C {lab_pin.sym} 1180 2960 0 0 {name=l208 lab=CK3}
C {lab_pin.sym} 1220 2930 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 1220 2960 0 1 {name=l210 lab=VDD}
T {precharge} 1240 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2960 0 0 {name=M65 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2930 0 1 {name=l211 lab=Y3}
C {lab_pin.sym} 1580 2960 0 0 {name=l212 lab=X3}
C {lab_pin.sym} 1620 2990 0 1 {name=l213 lab=B3}
C {lab_pin.sym} 1620 2960 0 1 {name=l214 lab=VSS}
T {evaluate} 1640 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2960 0 0 {name=M66 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2930 0 1 {name=l215 lab=B3}
C {lab_pin.sym} 1980 2960 0 0 {name=l216 lab=CK3}
C {lab_pin.sym} 2020 2990 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 2020 2960 0 1 {name=l218 lab=VSS}
T {evaluate} 2040 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2960 0 0 {name=M67 L=0.15 W=0.96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2990 0 1 {name=l219 lab=C3}
C {lab_pin.sym} 2380 2960 0 0 {name=l220 lab=RST}
C {lab_pin.sym} 2420 2930 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 2420 2960 0 1 {name=l222 lab=VDD}
T {opens the pull-up in reset} 2440 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2960 0 0 {name=M68 L=0.15 W=0.96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2990 0 1 {name=l223 lab=Q3}
C {lab_pin.sym} 2780 2960 0 0 {name=l224 lab=Y3}
C {lab_pin.sym} 2820 2930 0 1 {name=l225 lab=C3}
C {lab_pin.sym} 2820 2960 0 1 {name=l226 lab=VDD}
T {1.5x, two in series} 2840 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3240 0 0 {name=M69 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3210 0 1 {name=l227 lab=Q3}
C {lab_pin.sym} -20 3240 0 0 {name=l228 lab=CK3}
C {lab_pin.sym} 20 3270 0 1 {name=l229 lab=D3}
C {lab_pin.sym} 20 3240 0 1 {name=l230 lab=VSS}
T {output} 40 3285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3240 0 0 {name=M70 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3210 0 1 {name=l231 lab=D3}
C {lab_pin.sym} 380 3240 0 0 {name=l232 lab=Y3}
C {lab_pin.sym} 420 3270 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 420 3240 0 1 {name=l234 lab=VSS}
T {output} 440 3285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3240 0 0 {name=M71 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3210 0 1 {name=l235 lab=Q3}
C {lab_pin.sym} 780 3240 0 0 {name=l236 lab=RST}
C {lab_pin.sym} 820 3270 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 820 3240 0 1 {name=l238 lab=VSS}
T {holds Q low in reset} 840 3285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3240 0 0 {name=M72 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3270 0 1 {name=l239 lab=QB3}
C {lab_pin.sym} 1180 3240 0 0 {name=l240 lab=Q3}
C {lab_pin.sym} 1220 3210 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 1220 3240 0 1 {name=l242 lab=VDD}
T {isolates the dynamic node Q} 1240 3285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3240 0 0 {name=M73 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3210 0 1 {name=l243 lab=QB3}
C {lab_pin.sym} 1580 3240 0 0 {name=l244 lab=Q3}
C {lab_pin.sym} 1620 3270 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 1620 3240 0 1 {name=l246 lab=VSS}
T {isolates the dynamic node Q} 1640 3285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3240 0 0 {name=M74 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3270 0 1 {name=l247 lab=CK4}
C {lab_pin.sym} 1980 3240 0 0 {name=l248 lab=QB3}
C {lab_pin.sym} 2020 3210 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 2020 3240 0 1 {name=l250 lab=VDD}
T {full-swing clock, next stage} 2040 3285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 3240 0 0 {name=M75 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 3210 0 1 {name=l251 lab=CK4}
C {lab_pin.sym} 2380 3240 0 0 {name=l252 lab=QB3}
C {lab_pin.sym} 2420 3270 0 1 {name=l253 lab=VSS}
C {lab_pin.sym} 2420 3240 0 1 {name=l254 lab=VSS}
T {full-swing clock, next stage} 2440 3285 0 0 0.2 0.2 {}
T {Toggle stage 4} -40 3600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3720 0 0 {name=M81 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3750 0 1 {name=l255 lab=A4}
C {lab_pin.sym} -20 3720 0 0 {name=l256 lab=Q4}
C {lab_pin.sym} 20 3690 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 20 3720 0 1 {name=l258 lab=VDD}
T {D from Q, 0.64 um, half the rate} 40 3765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3720 0 0 {name=M82 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3750 0 1 {name=l259 lab=X4}
C {lab_pin.sym} 380 3720 0 0 {name=l260 lab=CK4}
C {lab_pin.sym} 420 3690 0 1 {name=l261 lab=A4}
C {lab_pin.sym} 420 3720 0 1 {name=l262 lab=VDD}
T {transparent while clock low} 440 3765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3720 0 0 {name=M83 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3690 0 1 {name=l263 lab=X4}
C {lab_pin.sym} 780 3720 0 0 {name=l264 lab=Q4}
C {lab_pin.sym} 820 3750 0 1 {name=l265 lab=VSS}
C {lab_pin.sym} 820 3720 0 1 {name=l266 lab=VSS}
T {input} 840 3765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3720 0 0 {name=M84 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3750 0 1 {name=l267 lab=Y4}
C {lab_pin.sym} 1180 3720 0 0 {name=l268 lab=CK4}
C {lab_pin.sym} 1220 3690 0 1 {name=l269 lab=VDD}
C {lab_pin.sym} 1220 3720 0 1 {name=l270 lab=VDD}
T {precharge} 1240 3765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3720 0 0 {name=M85 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3690 0 1 {name=l271 lab=Y4}
C {lab_pin.sym} 1580 3720 0 0 {name=l272 lab=X4}
C {lab_pin.sym} 1620 3750 0 1 {name=l273 lab=B4}
C {lab_pin.sym} 1620 3720 0 1 {name=l274 lab=VSS}
T {evaluate} 1640 3765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3720 0 0 {name=M86 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3690 0 1 {name=l275 lab=B4}
C {lab_pin.sym} 1980 3720 0 0 {name=l276 lab=CK4}
C {lab_pin.sym} 2020 3750 0 1 {name=l277 lab=VSS}
C {lab_pin.sym} 2020 3720 0 1 {name=l278 lab=VSS}
T {evaluate} 2040 3765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 3720 0 0 {name=M87 L=0.15 W=0.96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 3750 0 1 {name=l279 lab=C4}
C {lab_pin.sym} 2380 3720 0 0 {name=l280 lab=RST}
C {lab_pin.sym} 2420 3690 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 2420 3720 0 1 {name=l282 lab=VDD}
T {opens the pull-up in reset} 2440 3765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 3720 0 0 {name=M88 L=0.15 W=0.96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 3750 0 1 {name=l283 lab=Q4}
C {lab_pin.sym} 2780 3720 0 0 {name=l284 lab=Y4}
C {lab_pin.sym} 2820 3690 0 1 {name=l285 lab=C4}
C {lab_pin.sym} 2820 3720 0 1 {name=l286 lab=VDD}
T {1.5x, two in series} 2840 3765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4000 0 0 {name=M89 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=l287 lab=Q4}
C {lab_pin.sym} -20 4000 0 0 {name=l288 lab=CK4}
C {lab_pin.sym} 20 4030 0 1 {name=l289 lab=D4}
C {lab_pin.sym} 20 4000 0 1 {name=l290 lab=VSS}
T {output} 40 4045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 4000 0 0 {name=M90 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3970 0 1 {name=l291 lab=D4}
C {lab_pin.sym} 380 4000 0 0 {name=l292 lab=Y4}
C {lab_pin.sym} 420 4030 0 1 {name=l293 lab=VSS}
C {lab_pin.sym} 420 4000 0 1 {name=l294 lab=VSS}
T {output} 440 4045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 4000 0 0 {name=M91 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3970 0 1 {name=l295 lab=Q4}
C {lab_pin.sym} 780 4000 0 0 {name=l296 lab=RST}
C {lab_pin.sym} 820 4030 0 1 {name=l297 lab=VSS}
C {lab_pin.sym} 820 4000 0 1 {name=l298 lab=VSS}
T {holds Q low in reset} 840 4045 0 0 0.2 0.2 {}
