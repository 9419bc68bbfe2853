v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pll_cp.sch    current-steering charge pump with preset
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
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MB1 L=2 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
T {IB diode, 2 x 10 uA units} 40 245 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=MF1 L=2 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l33 lab=VPG}
C {lab_pin.sym} -20 680 0 0 {name=l34 lab=VNG}
C {lab_pin.sym} 20 710 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 680 0 1 {name=l36 lab=VSS}
T {20 uA into the PMOS diode} 40 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 680 0 0 {name=MF2 L=2 W=16 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 710 0 1 {name=l37 lab=VPG}
C {lab_pin.sym} 380 680 0 0 {name=l38 lab=VPG}
C {lab_pin.sym} 420 650 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 420 680 0 1 {name=l40 lab=VDD}
T {2 units, Vov 0.15 V} 440 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 680 0 0 {name=MUP L=2 W=16 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 710 0 1 {name=l41 lab=SP}
C {lab_pin.sym} 780 680 0 0 {name=l42 lab=VPG}
C {lab_pin.sym} 820 650 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 820 680 0 1 {name=l44 lab=VDD}
T {Icp = 7 units, L=2 for match} 840 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 680 0 0 {name=MDN L=2 W=8 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 650 0 1 {name=l45 lab=SN}
C {lab_pin.sym} 1180 680 0 0 {name=l46 lab=VNG}
C {lab_pin.sym} 1220 710 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 680 0 1 {name=l48 lab=VSS}
T {Icp = 7 units, L=2 for match} 1240 725 0 0 0.2 0.2 {}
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
