v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pll_cp.sch    trimmed current-steering charge pump with preset
------------------------------------------------------------} -440 -500 0 0 0.35 0.35 {}
C {iopin.sym} -400 -250 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -170 0 0 {name=p3 lab=UP}
C {ipin.sym} -400 -130 0 0 {name=p4 lab=UPB}
C {ipin.sym} -400 -90 0 0 {name=p5 lab=DN}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=DNB}
C {iopin.sym} -400 -10 0 0 {name=p7 lab=IB}
C {ipin.sym} -400 30 0 0 {name=p8 lab=PRESET}
C {iopin.sym} -400 70 0 0 {name=p9 lab=VPRE}
C {iopin.sym} -400 110 0 0 {name=p10 lab=VCTRL}
C {ipin.sym} -400 150 0 0 {name=p11 lab=T0}
C {ipin.sym} -400 190 0 0 {name=p12 lab=T1}
C {ipin.sym} -400 230 0 0 {name=p13 lab=T2}
C {ipin.sym} -400 270 0 0 {name=p14 lab=T3}
C {ipin.sym} -400 310 0 0 {name=p15 lab=T4}
T {Reference and preset gating} -40 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MB1 L=2 W=1.2 nf=1 mult=14 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
T {IB diode, 14 DN units, so J_unit = IB/14} 40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l5 lab=PRB}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=PRESET}
C {lab_pin.sym} 420 170 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 420 200 0 1 {name=l8 lab=VDD}
T {PRESET inverter} 440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MPI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l9 lab=PRB}
C {lab_pin.sym} 780 200 0 0 {name=l10 lab=PRESET}
C {lab_pin.sym} 820 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l12 lab=VSS}
T {PRESET inverter} 840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MG1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l13 lab=VNG}
C {lab_pin.sym} 1180 200 0 0 {name=l14 lab=PRB}
C {lab_pin.sym} 1220 230 0 1 {name=l15 lab=IB}
C {lab_pin.sym} 1220 200 0 1 {name=l16 lab=VSS}
T {pass, no DC current} 1240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MG2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l17 lab=VNG}
C {lab_pin.sym} 1580 200 0 0 {name=l18 lab=PRESET}
C {lab_pin.sym} 1620 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l20 lab=VSS}
T {preset: DN source off} 1640 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MG3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l21 lab=VPG}
C {lab_pin.sym} 1980 200 0 0 {name=l22 lab=PRB}
C {lab_pin.sym} 2020 170 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2020 200 0 1 {name=l24 lab=VDD}
T {preset: UP source off} 2040 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MG4 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 2380 200 0 0 {name=l26 lab=VNG}
C {lab_pin.sym} 2420 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 2420 200 0 1 {name=l28 lab=VSS}
T {0.9 pF against switch kick} 2440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=MG5 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 2780 200 0 0 {name=l30 lab=VPG}
C {lab_pin.sym} 2820 170 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 2820 200 0 1 {name=l32 lab=VDD}
T {0.9 pF against switch kick} 2840 245 0 0 0.2 0.2 {}
T {Pump current sources} -40 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=MF1 L=2 W=1.2 nf=1 mult=14 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l33 lab=VPG}
C {lab_pin.sym} -20 680 0 0 {name=l34 lab=VNG}
C {lab_pin.sym} 20 710 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 680 0 1 {name=l36 lab=VSS}
T {14 DN units, 20 uA into the PMOS diode} 40 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 680 0 0 {name=MF2 L=2 W=2.4 nf=1 mult=14 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 710 0 1 {name=l37 lab=VPG}
C {lab_pin.sym} 380 680 0 0 {name=l38 lab=VPG}
C {lab_pin.sym} 420 650 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 420 680 0 1 {name=l40 lab=VDD}
T {14 UP units, reference of the UP side} 440 725 0 0 0.2 0.2 {}
T {Steering switches} -40 1040 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1160 0 0 {name=MSU1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1190 0 1 {name=l49 lab=VCTRL}
C {lab_pin.sym} -20 1160 0 0 {name=l50 lab=UPB}
C {lab_pin.sym} 20 1130 0 1 {name=l51 lab=SP}
C {lab_pin.sym} 20 1160 0 1 {name=l52 lab=VDD}
T {UP into VCTRL} 40 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1160 0 0 {name=MSU2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1190 0 1 {name=l53 lab=DUM}
C {lab_pin.sym} 380 1160 0 0 {name=l54 lab=UP}
C {lab_pin.sym} 420 1130 0 1 {name=l55 lab=SP}
C {lab_pin.sym} 420 1160 0 1 {name=l56 lab=VDD}
T {UP into dummy} 440 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1160 0 0 {name=MSD1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1130 0 1 {name=l57 lab=VCTRL}
C {lab_pin.sym} 780 1160 0 0 {name=l58 lab=DN}
C {lab_pin.sym} 820 1190 0 1 {name=l59 lab=SN}
C {lab_pin.sym} 820 1160 0 1 {name=l60 lab=VSS}
T {DN out of VCTRL} 840 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1160 0 0 {name=MSD2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1130 0 1 {name=l61 lab=DUM}
C {lab_pin.sym} 1180 1160 0 0 {name=l62 lab=DNB}
C {lab_pin.sym} 1220 1190 0 1 {name=l63 lab=SN}
C {lab_pin.sym} 1220 1160 0 1 {name=l64 lab=VSS}
T {DN out of dummy} 1240 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1160 0 0 {name=CD model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1130 0 1 {name=l65 lab=DUM}
C {lab_pin.sym} 1600 1190 0 1 {name=l66 lab=VSS}
T {0.8 pF holds dummy over a pulse} 1640 1205 0 0 0.2 0.2 {}
T {Dummy follower, NMOS half} -40 1520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1640 0 0 {name=MAN1 L=2 W=8 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1610 0 1 {name=l67 lab=TN}
C {lab_pin.sym} -20 1640 0 0 {name=l68 lab=IB}
C {lab_pin.sym} 20 1670 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 20 1640 0 1 {name=l70 lab=VSS}
T {60 uA tail, works above 0.8 V} 40 1685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1640 0 0 {name=MAN2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1610 0 1 {name=l71 lab=AN}
C {lab_pin.sym} 380 1640 0 0 {name=l72 lab=VCTRL}
C {lab_pin.sym} 420 1670 0 1 {name=l73 lab=TN}
C {lab_pin.sym} 420 1640 0 1 {name=l74 lab=VSS}
T {input, L=1 for gain} 440 1685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1640 0 0 {name=MAN3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1610 0 1 {name=l75 lab=DUM}
C {lab_pin.sym} 780 1640 0 0 {name=l76 lab=DUM}
C {lab_pin.sym} 820 1670 0 1 {name=l77 lab=TN}
C {lab_pin.sym} 820 1640 0 1 {name=l78 lab=VSS}
T {input, L=1 for gain} 840 1685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1640 0 0 {name=MAN4 L=2 W=16 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 1 {name=l79 lab=AN}
C {lab_pin.sym} 1180 1640 0 0 {name=l80 lab=AN}
C {lab_pin.sym} 1220 1610 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1220 1640 0 1 {name=l82 lab=VDD}
T {lvt: pair stays saturated at 1.5 V} 1240 1685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1640 0 0 {name=MAN5 L=2 W=16 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1670 0 1 {name=l83 lab=DUM}
C {lab_pin.sym} 1580 1640 0 0 {name=l84 lab=AN}
C {lab_pin.sym} 1620 1610 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1620 1640 0 1 {name=l86 lab=VDD}
T {mirror load} 1640 1685 0 0 0.2 0.2 {}
T {Dummy follower, PMOS half} -40 2000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2120 0 0 {name=MAP0 L=2 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2090 0 1 {name=l87 lab=VPB}
C {lab_pin.sym} -20 2120 0 0 {name=l88 lab=IB}
C {lab_pin.sym} 20 2150 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 20 2120 0 1 {name=l90 lab=VSS}
T {PMOS bias, not gated} 40 2165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2120 0 0 {name=MAP6 L=2 W=16 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2150 0 1 {name=l91 lab=VPB}
C {lab_pin.sym} 380 2120 0 0 {name=l92 lab=VPB}
C {lab_pin.sym} 420 2090 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 420 2120 0 1 {name=l94 lab=VDD}
T {PMOS bias diode} 440 2165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2120 0 0 {name=MAP1 L=2 W=16 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2150 0 1 {name=l95 lab=TP}
C {lab_pin.sym} 780 2120 0 0 {name=l96 lab=VPB}
C {lab_pin.sym} 820 2090 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 820 2120 0 1 {name=l98 lab=VDD}
T {60 uA tail, works below 1.0 V} 840 2165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2120 0 0 {name=MAP2 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2150 0 1 {name=l99 lab=AP}
C {lab_pin.sym} 1180 2120 0 0 {name=l100 lab=VCTRL}
C {lab_pin.sym} 1220 2090 0 1 {name=l101 lab=TP}
C {lab_pin.sym} 1220 2120 0 1 {name=l102 lab=VDD}
T {lvt input reaches 1.0 V} 1240 2165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2120 0 0 {name=MAP3 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2150 0 1 {name=l103 lab=DUM}
C {lab_pin.sym} 1580 2120 0 0 {name=l104 lab=DUM}
C {lab_pin.sym} 1620 2090 0 1 {name=l105 lab=TP}
C {lab_pin.sym} 1620 2120 0 1 {name=l106 lab=VDD}
T {lvt input reaches 1.0 V} 1640 2165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2120 0 0 {name=MAP4 L=2 W=8 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2090 0 1 {name=l107 lab=AP}
C {lab_pin.sym} 1980 2120 0 0 {name=l108 lab=AP}
C {lab_pin.sym} 2020 2150 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 2020 2120 0 1 {name=l110 lab=VSS}
T {mirror load} 2040 2165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2120 0 0 {name=MAP5 L=2 W=8 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2090 0 1 {name=l111 lab=DUM}
C {lab_pin.sym} 2380 2120 0 0 {name=l112 lab=AP}
C {lab_pin.sym} 2420 2150 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 2420 2120 0 1 {name=l114 lab=VSS}
T {mirror load} 2440 2165 0 0 0.2 0.2 {}
T {Preset switch} -40 2480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MT1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l115 lab=VCTRL}
C {lab_pin.sym} -20 2600 0 0 {name=l116 lab=PRESET}
C {lab_pin.sym} 20 2630 0 1 {name=l117 lab=VPRE}
C {lab_pin.sym} 20 2600 0 1 {name=l118 lab=VSS}
T {about 2 kohm with MT2} 40 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2600 0 0 {name=MT2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2630 0 1 {name=l119 lab=VCTRL}
C {lab_pin.sym} 380 2600 0 0 {name=l120 lab=PRB}
C {lab_pin.sym} 420 2570 0 1 {name=l121 lab=VPRE}
C {lab_pin.sym} 420 2600 0 1 {name=l122 lab=VDD}
T {about 2 kohm with MT1} 440 2645 0 0 0.2 0.2 {}
T {Trim inverters} -40 2840 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2960 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2930 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} -20 2960 0 0 {name=l202 lab=T0}
C {lab_pin.sym} 20 2990 0 1 {name=l203 lab=TB0}
C {lab_pin.sym} 20 2960 0 1 {name=l204 lab=VDD}
T {T0 inverted for the UP switch} 40 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2960 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2930 0 1 {name=l205 lab=TB0}
C {lab_pin.sym} 380 2960 0 0 {name=l206 lab=T0}
C {lab_pin.sym} 420 2990 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 420 2960 0 1 {name=l208 lab=VSS}
T {static, minimum size} 440 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2960 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2930 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 780 2960 0 0 {name=l210 lab=T1}
C {lab_pin.sym} 820 2990 0 1 {name=l211 lab=TB1}
C {lab_pin.sym} 820 2960 0 1 {name=l212 lab=VDD}
T {T1 inverted for the UP switch} 840 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2960 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2930 0 1 {name=l213 lab=TB1}
C {lab_pin.sym} 1180 2960 0 0 {name=l214 lab=T1}
C {lab_pin.sym} 1220 2990 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1220 2960 0 1 {name=l216 lab=VSS}
T {static, minimum size} 1240 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2960 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2930 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 1580 2960 0 0 {name=l218 lab=T2}
C {lab_pin.sym} 1620 2990 0 1 {name=l219 lab=TB2}
C {lab_pin.sym} 1620 2960 0 1 {name=l220 lab=VDD}
T {T2 inverted for the UP switch} 1640 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2960 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2930 0 1 {name=l221 lab=TB2}
C {lab_pin.sym} 1980 2960 0 0 {name=l222 lab=T2}
C {lab_pin.sym} 2020 2990 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 2020 2960 0 1 {name=l224 lab=VSS}
T {static, minimum size} 2040 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2960 0 0 {name=MIP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2930 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 2380 2960 0 0 {name=l226 lab=T3}
C {lab_pin.sym} 2420 2990 0 1 {name=l227 lab=TB3}
C {lab_pin.sym} 2420 2960 0 1 {name=l228 lab=VDD}
T {T3 inverted for the UP switch} 2440 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2960 0 0 {name=MIN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2930 0 1 {name=l229 lab=TB3}
C {lab_pin.sym} 2780 2960 0 0 {name=l230 lab=T3}
C {lab_pin.sym} 2820 2990 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 2820 2960 0 1 {name=l232 lab=VSS}
T {static, minimum size} 2840 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 2960 0 0 {name=MIP4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 2930 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 3180 2960 0 0 {name=l234 lab=T4}
C {lab_pin.sym} 3220 2990 0 1 {name=l235 lab=TB4}
C {lab_pin.sym} 3220 2960 0 1 {name=l236 lab=VDD}
T {T4 inverted for the UP switch} 3240 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2960 0 0 {name=MIN4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 2930 0 1 {name=l237 lab=TB4}
C {lab_pin.sym} 3580 2960 0 0 {name=l238 lab=T4}
C {lab_pin.sym} 3620 2990 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 3620 2960 0 1 {name=l240 lab=VSS}
T {static, minimum size} 3640 3005 0 0 0.2 0.2 {}
T {UP units, 2.4 um each} -40 3320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3440 0 0 {name=MUF L=2 W=2.4 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3410 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} -20 3440 0 0 {name=l242 lab=VPG}
C {lab_pin.sym} 20 3470 0 1 {name=l243 lab=UAF}
C {lab_pin.sym} 20 3440 0 1 {name=l244 lab=VDD}
T {24 units, always on} 40 3485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3440 0 0 {name=MWUF L=0.15 W=1 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3410 0 1 {name=l245 lab=UAF}
C {lab_pin.sym} 380 3440 0 0 {name=l246 lab=VSS}
C {lab_pin.sym} 420 3470 0 1 {name=l247 lab=SP}
C {lab_pin.sym} 420 3440 0 1 {name=l248 lab=VDD}
T {on, matches the trim switches' drop} 440 3485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 3440 0 0 {name=MU0 L=2 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3410 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 780 3440 0 0 {name=l250 lab=VPG}
C {lab_pin.sym} 820 3470 0 1 {name=l251 lab=UA0}
C {lab_pin.sym} 820 3440 0 1 {name=l252 lab=VDD}
T {1 unit, T0} 840 3485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3440 0 0 {name=MWU0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3410 0 1 {name=l253 lab=UA0}
C {lab_pin.sym} 1180 3440 0 0 {name=l254 lab=TB0}
C {lab_pin.sym} 1220 3470 0 1 {name=l255 lab=SP}
C {lab_pin.sym} 1220 3440 0 1 {name=l256 lab=VDD}
T {1 um a unit, same drop} 1240 3485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3440 0 0 {name=MU1 L=2 W=2.4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3410 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 1580 3440 0 0 {name=l258 lab=VPG}
C {lab_pin.sym} 1620 3470 0 1 {name=l259 lab=UA1}
C {lab_pin.sym} 1620 3440 0 1 {name=l260 lab=VDD}
T {2 units, T1} 1640 3485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3440 0 0 {name=MWU1 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3410 0 1 {name=l261 lab=UA1}
C {lab_pin.sym} 1980 3440 0 0 {name=l262 lab=TB1}
C {lab_pin.sym} 2020 3470 0 1 {name=l263 lab=SP}
C {lab_pin.sym} 2020 3440 0 1 {name=l264 lab=VDD}
T {1 um a unit, same drop} 2040 3485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 3440 0 0 {name=MU2 L=2 W=2.4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 3410 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 2380 3440 0 0 {name=l266 lab=VPG}
C {lab_pin.sym} 2420 3470 0 1 {name=l267 lab=UA2}
C {lab_pin.sym} 2420 3440 0 1 {name=l268 lab=VDD}
T {4 units, T2} 2440 3485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 3440 0 0 {name=MWU2 L=0.15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 3410 0 1 {name=l269 lab=UA2}
C {lab_pin.sym} 2780 3440 0 0 {name=l270 lab=TB2}
C {lab_pin.sym} 2820 3470 0 1 {name=l271 lab=SP}
C {lab_pin.sym} 2820 3440 0 1 {name=l272 lab=VDD}
T {1 um a unit, same drop} 2840 3485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 3440 0 0 {name=MU3 L=2 W=2.4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 3410 0 1 {name=l273 lab=VDD}
C {lab_pin.sym} 3180 3440 0 0 {name=l274 lab=VPG}
C {lab_pin.sym} 3220 3470 0 1 {name=l275 lab=UA3}
C {lab_pin.sym} 3220 3440 0 1 {name=l276 lab=VDD}
T {8 units, T3} 3240 3485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 3440 0 0 {name=MWU3 L=0.15 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 3410 0 1 {name=l277 lab=UA3}
C {lab_pin.sym} 3580 3440 0 0 {name=l278 lab=TB3}
C {lab_pin.sym} 3620 3470 0 1 {name=l279 lab=SP}
C {lab_pin.sym} 3620 3440 0 1 {name=l280 lab=VDD}
T {1 um a unit, same drop} 3640 3485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 3440 0 0 {name=MU4 L=2 W=2.4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 3410 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 3980 3440 0 0 {name=l282 lab=VPG}
C {lab_pin.sym} 4020 3470 0 1 {name=l283 lab=UA4}
C {lab_pin.sym} 4020 3440 0 1 {name=l284 lab=VDD}
T {16 units, T4} 4040 3485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 3440 0 0 {name=MWU4 L=0.15 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 3410 0 1 {name=l285 lab=UA4}
C {lab_pin.sym} 4380 3440 0 0 {name=l286 lab=TB4}
C {lab_pin.sym} 4420 3470 0 1 {name=l287 lab=SP}
C {lab_pin.sym} 4420 3440 0 1 {name=l288 lab=VDD}
T {1 um a unit, same drop} 4440 3485 0 0 0.2 0.2 {}
T {DN units, 1.2 um each} -40 3800 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3920 0 0 {name=MDF L=2 W=1.2 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3890 0 1 {name=l289 lab=DAF}
C {lab_pin.sym} -20 3920 0 0 {name=l290 lab=VNG}
C {lab_pin.sym} 20 3950 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 20 3920 0 1 {name=l292 lab=VSS}
T {24 units, always on} 40 3965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3920 0 0 {name=MWDF L=0.15 W=0.5 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3890 0 1 {name=l293 lab=SN}
C {lab_pin.sym} 380 3920 0 0 {name=l294 lab=VDD}
C {lab_pin.sym} 420 3950 0 1 {name=l295 lab=DAF}
C {lab_pin.sym} 420 3920 0 1 {name=l296 lab=VSS}
T {on, matches the trim switches' drop} 440 3965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3920 0 0 {name=MD0 L=2 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3890 0 1 {name=l297 lab=DA0}
C {lab_pin.sym} 780 3920 0 0 {name=l298 lab=VNG}
C {lab_pin.sym} 820 3950 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 820 3920 0 1 {name=l300 lab=VSS}
T {1 unit, T0} 840 3965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3920 0 0 {name=MWD0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3890 0 1 {name=l301 lab=SN}
C {lab_pin.sym} 1180 3920 0 0 {name=l302 lab=T0}
C {lab_pin.sym} 1220 3950 0 1 {name=l303 lab=DA0}
C {lab_pin.sym} 1220 3920 0 1 {name=l304 lab=VSS}
T {0.5 um a unit, same drop} 1240 3965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3920 0 0 {name=MD1 L=2 W=1.2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3890 0 1 {name=l305 lab=DA1}
C {lab_pin.sym} 1580 3920 0 0 {name=l306 lab=VNG}
C {lab_pin.sym} 1620 3950 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 1620 3920 0 1 {name=l308 lab=VSS}
T {2 units, T1} 1640 3965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3920 0 0 {name=MWD1 L=0.15 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3890 0 1 {name=l309 lab=SN}
C {lab_pin.sym} 1980 3920 0 0 {name=l310 lab=T1}
C {lab_pin.sym} 2020 3950 0 1 {name=l311 lab=DA1}
C {lab_pin.sym} 2020 3920 0 1 {name=l312 lab=VSS}
T {0.5 um a unit, same drop} 2040 3965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 3920 0 0 {name=MD2 L=2 W=1.2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 3890 0 1 {name=l313 lab=DA2}
C {lab_pin.sym} 2380 3920 0 0 {name=l314 lab=VNG}
C {lab_pin.sym} 2420 3950 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 2420 3920 0 1 {name=l316 lab=VSS}
T {4 units, T2} 2440 3965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 3920 0 0 {name=MWD2 L=0.15 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 3890 0 1 {name=l317 lab=SN}
C {lab_pin.sym} 2780 3920 0 0 {name=l318 lab=T2}
C {lab_pin.sym} 2820 3950 0 1 {name=l319 lab=DA2}
C {lab_pin.sym} 2820 3920 0 1 {name=l320 lab=VSS}
T {0.5 um a unit, same drop} 2840 3965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 3920 0 0 {name=MD3 L=2 W=1.2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 3890 0 1 {name=l321 lab=DA3}
C {lab_pin.sym} 3180 3920 0 0 {name=l322 lab=VNG}
C {lab_pin.sym} 3220 3950 0 1 {name=l323 lab=VSS}
C {lab_pin.sym} 3220 3920 0 1 {name=l324 lab=VSS}
T {8 units, T3} 3240 3965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 3920 0 0 {name=MWD3 L=0.15 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 3890 0 1 {name=l325 lab=SN}
C {lab_pin.sym} 3580 3920 0 0 {name=l326 lab=T3}
C {lab_pin.sym} 3620 3950 0 1 {name=l327 lab=DA3}
C {lab_pin.sym} 3620 3920 0 1 {name=l328 lab=VSS}
T {0.5 um a unit, same drop} 3640 3965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 3920 0 0 {name=MD4 L=2 W=1.2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 3890 0 1 {name=l329 lab=DA4}
C {lab_pin.sym} 3980 3920 0 0 {name=l330 lab=VNG}
C {lab_pin.sym} 4020 3950 0 1 {name=l331 lab=VSS}
C {lab_pin.sym} 4020 3920 0 1 {name=l332 lab=VSS}
T {16 units, T4} 4040 3965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 3920 0 0 {name=MWD4 L=0.15 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 3890 0 1 {name=l333 lab=SN}
C {lab_pin.sym} 4380 3920 0 0 {name=l334 lab=T4}
C {lab_pin.sym} 4420 3950 0 1 {name=l335 lab=DA4}
C {lab_pin.sym} 4420 3920 0 1 {name=l336 lab=VSS}
T {0.5 um a unit, same drop} 4440 3965 0 0 0.2 0.2 {}
