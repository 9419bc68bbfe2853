v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pll_outbuf.sch    CML-to-CMOS output buffer
------------------------------------------------------------} -440 -500 0 0 0.35 0.35 {}
C {iopin.sym} -400 -250 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -170 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -130 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -90 0 0 {name=p5 lab=IB}
C {opin.sym} -400 -50 0 0 {name=p6 lab=CLKP}
C {opin.sym} -400 -10 0 0 {name=p7 lab=CLKN}
T {Input pair} -40 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
T {50 uA reference diode} 40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M2 L=0.5 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 420 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l8 lab=VSS}
T {tail x12, 0.6 mA, swing 0.55 to 0.65 V} 440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M3 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l9 lab=PN}
C {lab_pin.sym} 780 200 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 820 230 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 820 200 0 1 {name=l12 lab=VSS}
T {gates on the tank at VDD} 840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M4 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l13 lab=PP}
C {lab_pin.sym} 1180 200 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 1220 230 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 1220 200 0 1 {name=l16 lab=VSS}
T {gates on the tank at VDD} 1240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=R1 W=2.85 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1600 230 0 1 {name=l18 lab=PN}
C {lab_pin.sym} 1580 200 0 0 {name=l19 lab=VSS}
T {1.25 kohm, RC pole above 4 GHz} 1640 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=R2 W=2.85 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 2000 230 0 1 {name=l21 lab=PP}
C {lab_pin.sym} 1980 200 0 0 {name=l22 lab=VSS}
T {1.25 kohm, RC pole above 4 GHz} 2040 245 0 0 0.2 0.2 {}
T {True path} -40 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 680 0 0 {name=C11 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 650 0 1 {name=l23 lab=PP}
C {lab_pin.sym} 0 710 0 1 {name=l24 lab=AP}
T {50 fF coupling} 40 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 680 0 0 {name=R11 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 650 0 1 {name=l25 lab=BP}
C {lab_pin.sym} 400 710 0 1 {name=l26 lab=AP}
C {lab_pin.sym} 380 680 0 0 {name=l27 lab=VSS}
T {self bias at the trip point} 440 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 680 0 0 {name=M11 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 710 0 1 {name=l28 lab=BP}
C {lab_pin.sym} 780 680 0 0 {name=l29 lab=AP}
C {lab_pin.sym} 820 650 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 820 680 0 1 {name=l31 lab=VDD}
T {lvt, gain at ss and -40 C} 840 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 680 0 0 {name=M12 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 650 0 1 {name=l32 lab=BP}
C {lab_pin.sym} 1180 680 0 0 {name=l33 lab=AP}
C {lab_pin.sym} 1220 710 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1220 680 0 1 {name=l35 lab=VSS}
T {lvt, sets the trip with M11} 1240 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 680 0 0 {name=M15 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 710 0 1 {name=l36 lab=CP}
C {lab_pin.sym} 1580 680 0 0 {name=l37 lab=BP}
C {lab_pin.sym} 1620 650 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1620 680 0 1 {name=l39 lab=VDD}
T {lvt, same ratio as the first} 1640 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 680 0 0 {name=M16 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 650 0 1 {name=l40 lab=CP}
C {lab_pin.sym} 1980 680 0 0 {name=l41 lab=BP}
C {lab_pin.sym} 2020 710 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 2020 680 0 1 {name=l43 lab=VSS}
T {taper x1.4} 2040 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 680 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 710 0 1 {name=l44 lab=CN}
C {lab_pin.sym} 2380 680 0 0 {name=l45 lab=CP}
C {lab_pin.sym} 2420 650 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 2420 680 0 1 {name=l47 lab=VDD}
T {weak cross-coupling} 2440 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 680 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 650 0 1 {name=l48 lab=CN}
C {lab_pin.sym} 2780 680 0 0 {name=l49 lab=CP}
C {lab_pin.sym} 2820 710 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 2820 680 0 1 {name=l51 lab=VSS}
T {weak cross-coupling} 2840 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M19 L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l52 lab=DP}
C {lab_pin.sym} -20 960 0 0 {name=l53 lab=CP}
C {lab_pin.sym} 20 930 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 20 960 0 1 {name=l55 lab=VDD}
T {drives the 30 um output pfet} 40 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 960 0 0 {name=M20 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l56 lab=DP}
C {lab_pin.sym} 380 960 0 0 {name=l57 lab=CP}
C {lab_pin.sym} 420 990 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 420 960 0 1 {name=l59 lab=VSS}
T {drives the output nfets} 440 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 960 0 0 {name=M23 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 990 0 1 {name=l60 lab=DN}
C {lab_pin.sym} 780 960 0 0 {name=l61 lab=DP}
C {lab_pin.sym} 820 930 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 820 960 0 1 {name=l63 lab=VDD}
T {weak, a strong pair latched at 0.2 V} 840 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 960 0 0 {name=M24 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l64 lab=DN}
C {lab_pin.sym} 1180 960 0 0 {name=l65 lab=DP}
C {lab_pin.sym} 1220 990 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1220 960 0 1 {name=l67 lab=VSS}
T {lvt, trip matches the chain} 1240 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 960 0 0 {name=M21 L=0.15 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 990 0 1 {name=l68 lab=CLKP}
C {lab_pin.sym} 1580 960 0 0 {name=l69 lab=DP}
C {lab_pin.sym} 1620 930 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 1620 960 0 1 {name=l71 lab=VDD}
T {100 fF in 40 ps at ss, -40 C} 1640 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 960 0 0 {name=M22 L=0.15 W=3.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l72 lab=CLKP}
C {lab_pin.sym} 1980 960 0 0 {name=l73 lab=DP}
C {lab_pin.sym} 2020 990 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 2020 960 0 1 {name=l75 lab=VSS}
T {lvt half of the pull-down} 2040 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 960 0 0 {name=M27 L=0.15 W=4.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 930 0 1 {name=l76 lab=CLKP}
C {lab_pin.sym} 2380 960 0 0 {name=l77 lab=DP}
C {lab_pin.sym} 2420 990 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 2420 960 0 1 {name=l79 lab=VSS}
T {second half of the pull-down} 2440 1005 0 0 0.2 0.2 {}
T {Complement path} -40 1320 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1440 0 0 {name=C31 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1410 0 1 {name=l80 lab=PN}
C {lab_pin.sym} 0 1470 0 1 {name=l81 lab=AN}
T {50 fF coupling} 40 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1440 0 0 {name=R31 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1410 0 1 {name=l82 lab=BN}
C {lab_pin.sym} 400 1470 0 1 {name=l83 lab=AN}
C {lab_pin.sym} 380 1440 0 0 {name=l84 lab=VSS}
T {self bias at the trip point} 440 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1440 0 0 {name=M31 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l85 lab=BN}
C {lab_pin.sym} 780 1440 0 0 {name=l86 lab=AN}
C {lab_pin.sym} 820 1410 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 820 1440 0 1 {name=l88 lab=VDD}
T {lvt, gain at ss and -40 C} 840 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1440 0 0 {name=M32 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 1 {name=l89 lab=BN}
C {lab_pin.sym} 1180 1440 0 0 {name=l90 lab=AN}
C {lab_pin.sym} 1220 1470 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1220 1440 0 1 {name=l92 lab=VSS}
T {lvt, sets the trip with M31} 1240 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1440 0 0 {name=M35 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l93 lab=CN}
C {lab_pin.sym} 1580 1440 0 0 {name=l94 lab=BN}
C {lab_pin.sym} 1620 1410 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1620 1440 0 1 {name=l96 lab=VDD}
T {lvt, same ratio as the first} 1640 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1440 0 0 {name=M36 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1410 0 1 {name=l97 lab=CN}
C {lab_pin.sym} 1980 1440 0 0 {name=l98 lab=BN}
C {lab_pin.sym} 2020 1470 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2020 1440 0 1 {name=l100 lab=VSS}
T {taper x1.4} 2040 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1440 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l101 lab=CP}
C {lab_pin.sym} 2380 1440 0 0 {name=l102 lab=CN}
C {lab_pin.sym} 2420 1410 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 2420 1440 0 1 {name=l104 lab=VDD}
T {weak cross-coupling} 2440 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1440 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1410 0 1 {name=l105 lab=CP}
C {lab_pin.sym} 2780 1440 0 0 {name=l106 lab=CN}
C {lab_pin.sym} 2820 1470 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2820 1440 0 1 {name=l108 lab=VSS}
T {weak cross-coupling} 2840 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1720 0 0 {name=M39 L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1750 0 1 {name=l109 lab=DN}
C {lab_pin.sym} -20 1720 0 0 {name=l110 lab=CN}
C {lab_pin.sym} 20 1690 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 20 1720 0 1 {name=l112 lab=VDD}
T {drives the 30 um output pfet} 40 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1720 0 0 {name=M40 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1690 0 1 {name=l113 lab=DN}
C {lab_pin.sym} 380 1720 0 0 {name=l114 lab=CN}
C {lab_pin.sym} 420 1750 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 420 1720 0 1 {name=l116 lab=VSS}
T {drives the output nfets} 440 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1720 0 0 {name=M43 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1750 0 1 {name=l117 lab=DP}
C {lab_pin.sym} 780 1720 0 0 {name=l118 lab=DN}
C {lab_pin.sym} 820 1690 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 820 1720 0 1 {name=l120 lab=VDD}
T {weak, a strong pair latched at 0.2 V} 840 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1720 0 0 {name=M44 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1690 0 1 {name=l121 lab=DP}
C {lab_pin.sym} 1180 1720 0 0 {name=l122 lab=DN}
C {lab_pin.sym} 1220 1750 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1220 1720 0 1 {name=l124 lab=VSS}
T {lvt, trip matches the chain} 1240 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1720 0 0 {name=M41 L=0.15 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1750 0 1 {name=l125 lab=CLKN}
C {lab_pin.sym} 1580 1720 0 0 {name=l126 lab=DN}
C {lab_pin.sym} 1620 1690 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 1620 1720 0 1 {name=l128 lab=VDD}
T {100 fF in 40 ps at ss, -40 C} 1640 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1720 0 0 {name=M42 L=0.15 W=3.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1690 0 1 {name=l129 lab=CLKN}
C {lab_pin.sym} 1980 1720 0 0 {name=l130 lab=DN}
C {lab_pin.sym} 2020 1750 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 2020 1720 0 1 {name=l132 lab=VSS}
T {lvt half of the pull-down} 2040 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1720 0 0 {name=M47 L=0.15 W=4.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1690 0 1 {name=l133 lab=CLKN}
C {lab_pin.sym} 2380 1720 0 0 {name=l134 lab=DN}
C {lab_pin.sym} 2420 1750 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 2420 1720 0 1 {name=l136 lab=VSS}
T {second half of the pull-down} 2440 1765 0 0 0.2 0.2 {}
