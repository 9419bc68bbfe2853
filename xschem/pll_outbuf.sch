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
T {tail x12, 0.6 mA} 440 245 0 0 0.2 0.2 {}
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
T {1.25 kohm, pole above 4 GHz} 1640 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=R2 W=2.85 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 2000 230 0 1 {name=l21 lab=PP}
C {lab_pin.sym} 1980 200 0 0 {name=l22 lab=VSS}
T {1.25 kohm, pole above 4 GHz} 2040 245 0 0 0.2 0.2 {}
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
T {lvt, gain at ss and -40 C} 1240 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 680 0 0 {name=C12 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 650 0 1 {name=l36 lab=BP}
C {lab_pin.sym} 1600 710 0 1 {name=l37 lab=EP}
T {recentres the second stage} 1640 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 680 0 0 {name=R12 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 650 0 1 {name=l38 lab=CP}
C {lab_pin.sym} 2000 710 0 1 {name=l39 lab=EP}
C {lab_pin.sym} 1980 680 0 0 {name=l40 lab=VSS}
T {self bias, takes the duty loop} 2040 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 680 0 0 {name=M13 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 710 0 1 {name=l41 lab=CP}
C {lab_pin.sym} 2380 680 0 0 {name=l42 lab=EP}
C {lab_pin.sym} 2420 650 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 2420 680 0 1 {name=l44 lab=VDD}
T {trip of the output stages} 2440 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 680 0 0 {name=M14 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 650 0 1 {name=l45 lab=CP}
C {lab_pin.sym} 2780 680 0 0 {name=l46 lab=EP}
C {lab_pin.sym} 2820 710 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2820 680 0 1 {name=l48 lab=VSS}
T {trip of the output stages} 2840 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M15 L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l49 lab=DP}
C {lab_pin.sym} -20 960 0 0 {name=l50 lab=CP}
C {lab_pin.sym} 20 930 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 960 0 1 {name=l52 lab=VDD}
T {drives the 30 um output pfet} 40 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 960 0 0 {name=M16 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l53 lab=DP}
C {lab_pin.sym} 380 960 0 0 {name=l54 lab=CP}
C {lab_pin.sym} 420 990 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 960 0 1 {name=l56 lab=VSS}
T {drives the output nfets} 440 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 960 0 0 {name=M17 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 990 0 1 {name=l57 lab=DN}
C {lab_pin.sym} 780 960 0 0 {name=l58 lab=DP}
C {lab_pin.sym} 820 930 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 820 960 0 1 {name=l60 lab=VDD}
T {holds DP and DN complementary} 840 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 960 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l61 lab=DN}
C {lab_pin.sym} 1180 960 0 0 {name=l62 lab=DP}
C {lab_pin.sym} 1220 990 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 960 0 1 {name=l64 lab=VSS}
T {holds DP and DN complementary} 1240 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 960 0 0 {name=M19 L=0.15 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 990 0 1 {name=l65 lab=CLKP}
C {lab_pin.sym} 1580 960 0 0 {name=l66 lab=DP}
C {lab_pin.sym} 1620 930 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1620 960 0 1 {name=l68 lab=VDD}
T {100 fF in 40 ps at ss, -40 C} 1640 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 960 0 0 {name=M20 L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l69 lab=CLKP}
C {lab_pin.sym} 1980 960 0 0 {name=l70 lab=DP}
C {lab_pin.sym} 2020 990 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2020 960 0 1 {name=l72 lab=VSS}
T {100 fF at 4 GHz} 2040 1005 0 0 0.2 0.2 {}
T {Complement path} -40 1320 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1440 0 0 {name=C31 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1410 0 1 {name=l73 lab=PN}
C {lab_pin.sym} 0 1470 0 1 {name=l74 lab=AN}
T {50 fF coupling} 40 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1440 0 0 {name=R31 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1410 0 1 {name=l75 lab=BN}
C {lab_pin.sym} 400 1470 0 1 {name=l76 lab=AN}
C {lab_pin.sym} 380 1440 0 0 {name=l77 lab=VSS}
T {self bias at the trip point} 440 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1440 0 0 {name=M31 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l78 lab=BN}
C {lab_pin.sym} 780 1440 0 0 {name=l79 lab=AN}
C {lab_pin.sym} 820 1410 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 820 1440 0 1 {name=l81 lab=VDD}
T {lvt, gain at ss and -40 C} 840 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1440 0 0 {name=M32 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 1 {name=l82 lab=BN}
C {lab_pin.sym} 1180 1440 0 0 {name=l83 lab=AN}
C {lab_pin.sym} 1220 1470 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 1220 1440 0 1 {name=l85 lab=VSS}
T {lvt, gain at ss and -40 C} 1240 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1440 0 0 {name=C32 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1410 0 1 {name=l86 lab=BN}
C {lab_pin.sym} 1600 1470 0 1 {name=l87 lab=EN}
T {recentres the second stage} 1640 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1440 0 0 {name=R32 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1410 0 1 {name=l88 lab=CN}
C {lab_pin.sym} 2000 1470 0 1 {name=l89 lab=EN}
C {lab_pin.sym} 1980 1440 0 0 {name=l90 lab=VSS}
T {self bias, takes the duty loop} 2040 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1440 0 0 {name=M33 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l91 lab=CN}
C {lab_pin.sym} 2380 1440 0 0 {name=l92 lab=EN}
C {lab_pin.sym} 2420 1410 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2420 1440 0 1 {name=l94 lab=VDD}
T {trip of the output stages} 2440 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1440 0 0 {name=M34 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1410 0 1 {name=l95 lab=CN}
C {lab_pin.sym} 2780 1440 0 0 {name=l96 lab=EN}
C {lab_pin.sym} 2820 1470 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 2820 1440 0 1 {name=l98 lab=VSS}
T {trip of the output stages} 2840 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1720 0 0 {name=M35 L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1750 0 1 {name=l99 lab=DN}
C {lab_pin.sym} -20 1720 0 0 {name=l100 lab=CN}
C {lab_pin.sym} 20 1690 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 20 1720 0 1 {name=l102 lab=VDD}
T {drives the 30 um output pfet} 40 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1720 0 0 {name=M36 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1690 0 1 {name=l103 lab=DN}
C {lab_pin.sym} 380 1720 0 0 {name=l104 lab=CN}
C {lab_pin.sym} 420 1750 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 420 1720 0 1 {name=l106 lab=VSS}
T {drives the output nfets} 440 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1720 0 0 {name=M37 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1750 0 1 {name=l107 lab=DP}
C {lab_pin.sym} 780 1720 0 0 {name=l108 lab=DN}
C {lab_pin.sym} 820 1690 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 820 1720 0 1 {name=l110 lab=VDD}
T {holds DP and DN complementary} 840 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1720 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1690 0 1 {name=l111 lab=DP}
C {lab_pin.sym} 1180 1720 0 0 {name=l112 lab=DN}
C {lab_pin.sym} 1220 1750 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1220 1720 0 1 {name=l114 lab=VSS}
T {holds DP and DN complementary} 1240 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1720 0 0 {name=M39 L=0.15 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1750 0 1 {name=l115 lab=CLKN}
C {lab_pin.sym} 1580 1720 0 0 {name=l116 lab=DN}
C {lab_pin.sym} 1620 1690 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1620 1720 0 1 {name=l118 lab=VDD}
T {100 fF in 40 ps at ss, -40 C} 1640 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1720 0 0 {name=M40 L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1690 0 1 {name=l119 lab=CLKN}
C {lab_pin.sym} 1980 1720 0 0 {name=l120 lab=DN}
C {lab_pin.sym} 2020 1750 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 2020 1720 0 1 {name=l122 lab=VSS}
T {100 fF at 4 GHz} 2040 1765 0 0 0.2 0.2 {}
T {Duty loop on CLKP plus CLKN} -40 2080 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 2200 0 0 {name=R51 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2170 0 1 {name=l123 lab=CLKP}
C {lab_pin.sym} 0 2230 0 1 {name=l124 lab=S}
C {lab_pin.sym} -20 2200 0 0 {name=l125 lab=VSS}
T {9.6 kohm, sum of both outputs} 40 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2200 0 0 {name=R52 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2170 0 1 {name=l126 lab=CLKN}
C {lab_pin.sym} 400 2230 0 1 {name=l127 lab=S}
C {lab_pin.sym} 380 2200 0 0 {name=l128 lab=VSS}
T {9.6 kohm, sum of both outputs} 440 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2200 0 0 {name=C51 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 2170 0 1 {name=l129 lab=S}
C {lab_pin.sym} 800 2230 0 1 {name=l130 lab=VSS}
T {0.45 pF, 2 ns average} 840 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2200 0 0 {name=R53 W=1 L=303 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2170 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 1200 2230 0 1 {name=l132 lab=REF}
C {lab_pin.sym} 1180 2200 0 0 {name=l133 lab=VSS}
T {REF 0.5 % under VDD / 2} 1240 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2200 0 0 {name=R54 W=1 L=297 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2170 0 1 {name=l134 lab=REF}
C {lab_pin.sym} 1600 2230 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1580 2200 0 0 {name=l136 lab=VSS}
T {REF 0.5 % under VDD / 2} 1640 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2200 0 0 {name=C52 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 2170 0 1 {name=l137 lab=REF}
C {lab_pin.sym} 2000 2230 0 1 {name=l138 lab=VSS}
T {filters the reference} 2040 2245 0 0 0.2 0.2 {}
T {CLKP and CLKN average about 0.5 % of VDD below their duty at mid-supply, because their edges are not
symmetric, so REF is set that much low to centre the shared duty on 50 %.} -40 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2480 0 0 {name=M51 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2450 0 1 {name=l139 lab=DT}
C {lab_pin.sym} -20 2480 0 0 {name=l140 lab=IB}
C {lab_pin.sym} 20 2510 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 20 2480 0 1 {name=l142 lab=VSS}
T {tail x1, 50 uA} 40 2525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2480 0 0 {name=M52 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2450 0 1 {name=l143 lab=VC}
C {lab_pin.sym} 380 2480 0 0 {name=l144 lab=S}
C {lab_pin.sym} 420 2510 0 1 {name=l145 lab=DT}
C {lab_pin.sym} 420 2480 0 1 {name=l146 lab=VSS}
T {L 1 for matching} 440 2525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2480 0 0 {name=M53 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2450 0 1 {name=l147 lab=SD}
C {lab_pin.sym} 780 2480 0 0 {name=l148 lab=REF}
C {lab_pin.sym} 820 2510 0 1 {name=l149 lab=DT}
C {lab_pin.sym} 820 2480 0 1 {name=l150 lab=VSS}
T {L 1 for matching} 840 2525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2480 0 0 {name=M54 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2510 0 1 {name=l151 lab=SD}
C {lab_pin.sym} 1180 2480 0 0 {name=l152 lab=SD}
C {lab_pin.sym} 1220 2450 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 1220 2480 0 1 {name=l154 lab=VDD}
T {mirror diode} 1240 2525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2480 0 0 {name=M55 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2510 0 1 {name=l155 lab=VC}
C {lab_pin.sym} 1580 2480 0 0 {name=l156 lab=SD}
C {lab_pin.sym} 1620 2450 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 1620 2480 0 1 {name=l158 lab=VDD}
T {mirror, integrates on C53} 1640 2525 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2480 0 0 {name=R55 W=1 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2450 0 1 {name=l159 lab=VC}
C {lab_pin.sym} 2000 2510 0 1 {name=l160 lab=VZ}
C {lab_pin.sym} 1980 2480 0 0 {name=l161 lab=VSS}
T {2.6 kohm zero, damps the loop} 2040 2525 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2480 0 0 {name=C53 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 2450 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} 2400 2510 0 1 {name=l163 lab=VZ}
T {0.8 pF integrator} 2440 2525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2760 0 0 {name=M56 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2790 0 1 {name=l164 lab=EP}
C {lab_pin.sym} -20 2760 0 0 {name=l165 lab=VC}
C {lab_pin.sym} 20 2730 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 20 2760 0 1 {name=l167 lab=VDD}
T {25 uA into EP at balance} 40 2805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2760 0 0 {name=M57 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2790 0 1 {name=l168 lab=EN}
C {lab_pin.sym} 380 2760 0 0 {name=l169 lab=VC}
C {lab_pin.sym} 420 2730 0 1 {name=l170 lab=VDD}
C {lab_pin.sym} 420 2760 0 1 {name=l171 lab=VDD}
T {25 uA into EN at balance} 440 2805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2760 0 0 {name=M58 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2730 0 1 {name=l172 lab=EP}
C {lab_pin.sym} 780 2760 0 0 {name=l173 lab=IB}
C {lab_pin.sym} 820 2790 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 820 2760 0 1 {name=l175 lab=VSS}
T {x0.5, 25 uA from EP} 840 2805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2760 0 0 {name=M59 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2730 0 1 {name=l176 lab=EN}
C {lab_pin.sym} 1180 2760 0 0 {name=l177 lab=IB}
C {lab_pin.sym} 1220 2790 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 1220 2760 0 1 {name=l179 lab=VSS}
T {x0.5, 25 uA from EN} 1240 2805 0 0 0.2 0.2 {}
