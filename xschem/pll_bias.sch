v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pll_bias.sch    beta-multiplier current reference
------------------------------------------------------------} -440 -500 0 0 0.35 0.35 {}
C {iopin.sym} -400 -250 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -170 0 0 {name=p3 lab=EN}
C {opin.sym} -400 -130 0 0 {name=p4 lab=IB_CP}
C {opin.sym} -400 -90 0 0 {name=p5 lab=IB_VCO}
C {opin.sym} -400 -50 0 0 {name=p6 lab=IB_DIV}
C {opin.sym} -400 -10 0 0 {name=p7 lab=IB_BUF}
C {opin.sym} -400 30 0 0 {name=p8 lab=IB_WIN}
C {opin.sym} -400 70 0 0 {name=p9 lab=IB_AUX}
C {ipin.sym} -400 110 0 0 {name=p10 lab=RLO}
C {ipin.sym} -400 150 0 0 {name=p11 lab=RHI}
C {ipin.sym} -400 190 0 0 {name=p12 lab=EN_VCO}
T {Enable} -40 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MEN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 170 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VDD}
T {EN inverter} 40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MEN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 420 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l8 lab=VSS}
T {EN inverter} 440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MOFF1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l9 lab=VP}
C {lab_pin.sym} 780 200 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 820 170 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 820 200 0 1 {name=l12 lab=VDD}
T {off: mirror gate to VDD} 840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MOFF2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l13 lab=VPC}
C {lab_pin.sym} 1180 200 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 1220 170 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1220 200 0 1 {name=l16 lab=VDD}
T {off: cascode gate to VDD} 1240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MOFF3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l17 lab=VN}
C {lab_pin.sym} 1580 200 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 1620 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l20 lab=VSS}
T {off: core gate to VSS} 1640 245 0 0 0.2 0.2 {}
T {Beta multiplier} -40 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=MN1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l21 lab=VN}
C {lab_pin.sym} -20 680 0 0 {name=l22 lab=VN}
C {lab_pin.sym} 20 710 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 680 0 1 {name=l24 lab=VSS}
T {10 uA, L=2 for Vt match} 40 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 680 0 0 {name=MN2 L=2 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 650 0 1 {name=l25 lab=VP}
C {lab_pin.sym} 380 680 0 0 {name=l26 lab=VN}
C {lab_pin.sym} 420 710 0 1 {name=l27 lab=NS}
C {lab_pin.sym} 420 680 0 1 {name=l28 lab=VSS}
T {K = 4 against MN1} 440 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 680 0 0 {name=MP1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 710 0 1 {name=l29 lab=VN}
C {lab_pin.sym} 780 680 0 0 {name=l30 lab=VP}
C {lab_pin.sym} 820 650 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 820 680 0 1 {name=l32 lab=VDD}
T {10 uA unit, Vov 0.17 V} 840 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 680 0 0 {name=MP2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 710 0 1 {name=l33 lab=VP}
C {lab_pin.sym} 1180 680 0 0 {name=l34 lab=VP}
C {lab_pin.sym} 1220 650 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1220 680 0 1 {name=l36 lab=VDD}
T {10 uA unit, Vov 0.17 V} 1240 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 680 0 0 {name=R1 W=1.41 L=10.88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 650 0 1 {name=l37 lab=NS}
C {lab_pin.sym} 1600 710 0 1 {name=l38 lab=RB1}
C {lab_pin.sym} 1580 680 0 0 {name=l39 lab=VSS}
T {2.8 kohm unit, 3 set 10 uA} 1640 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 680 0 0 {name=R2 W=1.41 L=10.88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 650 0 1 {name=l40 lab=RB1}
C {lab_pin.sym} 2000 710 0 1 {name=l41 lab=RB2}
C {lab_pin.sym} 1980 680 0 0 {name=l42 lab=VSS}
T {2.8 kohm unit, 3 set 10 uA} 2040 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 680 0 0 {name=R3 W=1.41 L=10.88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 650 0 1 {name=l43 lab=RB2}
C {lab_pin.sym} 2400 710 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 2380 680 0 0 {name=l45 lab=VSS}
T {2.8 kohm unit, 3 set 10 uA} 2440 725 0 0 0.2 0.2 {}
T {Start-up} -40 1040 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1160 0 0 {name=MS1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1190 0 1 {name=l46 lab=KICK}
C {lab_pin.sym} -20 1160 0 0 {name=l47 lab=ENB}
C {lab_pin.sym} 20 1130 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 20 1160 0 1 {name=l49 lab=VDD}
T {weak pull-up, under 1 uA} 40 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1160 0 0 {name=MS2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1130 0 1 {name=l50 lab=KICK}
C {lab_pin.sym} 380 1160 0 0 {name=l51 lab=VN}
C {lab_pin.sym} 420 1190 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 420 1160 0 1 {name=l53 lab=VSS}
T {releases KICK once VN is up} 440 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1160 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1130 0 1 {name=l54 lab=VP}
C {lab_pin.sym} 780 1160 0 0 {name=l55 lab=KICK}
C {lab_pin.sym} 820 1190 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 820 1160 0 1 {name=l57 lab=VSS}
T {pulls VP down at zero current} 840 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1160 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1130 0 1 {name=l58 lab=KICK}
C {lab_pin.sym} 1180 1160 0 0 {name=l59 lab=ENB}
C {lab_pin.sym} 1220 1190 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1220 1160 0 1 {name=l61 lab=VSS}
T {off: no kick} 1240 1205 0 0 0.2 0.2 {}
T {Cascode gate} -40 1520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1640 0 0 {name=MC1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1610 0 1 {name=l62 lab=VPC}
C {lab_pin.sym} -20 1640 0 0 {name=l63 lab=VN}
C {lab_pin.sym} 20 1670 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 20 1640 0 1 {name=l65 lab=VSS}
T {10 uA copy of MN1} 40 1685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1640 0 0 {name=MC2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1670 0 1 {name=l66 lab=VPC}
C {lab_pin.sym} 380 1640 0 0 {name=l67 lab=VPC}
C {lab_pin.sym} 420 1610 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 420 1640 0 1 {name=l69 lab=VDD}
T {1/8 unit, 0.23 V across outputs} 440 1685 0 0 0.2 0.2 {}
T {Outputs} -40 2000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2120 0 0 {name=MO_CP L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2150 0 1 {name=l70 lab=C_CP}
C {lab_pin.sym} -20 2120 0 0 {name=l71 lab=VP}
C {lab_pin.sym} 20 2090 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 20 2120 0 1 {name=l73 lab=VDD}
T {10 uA, fixed half; range units below} 40 2165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2120 0 0 {name=MK_CP L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2150 0 1 {name=l74 lab=IB_CP}
C {lab_pin.sym} 380 2120 0 0 {name=l75 lab=VPC}
C {lab_pin.sym} 420 2090 0 1 {name=l76 lab=C_CP}
C {lab_pin.sym} 420 2120 0 1 {name=l77 lab=VDD}
T {cascode, out to VDD-0.4} 440 2165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2120 0 0 {name=MO_VCO L=1 W=8 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2150 0 1 {name=l78 lab=C_VCO}
C {lab_pin.sym} 780 2120 0 0 {name=l79 lab=VP}
C {lab_pin.sym} 820 2090 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 820 2120 0 1 {name=l81 lab=VDD}
T {5 x 10 uA, fixed half; range units below} 840 2165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2120 0 0 {name=MK_VCO L=1 W=8 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2150 0 1 {name=l82 lab=IVI}
C {lab_pin.sym} 1180 2120 0 0 {name=l83 lab=VPC}
C {lab_pin.sym} 1220 2090 0 1 {name=l84 lab=C_VCO}
C {lab_pin.sym} 1220 2120 0 1 {name=l85 lab=VDD}
T {cascode, out to VDD-0.4} 1240 2165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2120 0 0 {name=MO_DIV L=1 W=8 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2150 0 1 {name=l86 lab=C_DIV}
C {lab_pin.sym} 1580 2120 0 0 {name=l87 lab=VP}
C {lab_pin.sym} 1620 2090 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 1620 2120 0 1 {name=l89 lab=VDD}
T {5 x 10 uA} 1640 2165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2120 0 0 {name=MK_DIV L=1 W=8 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2150 0 1 {name=l90 lab=IB_DIV}
C {lab_pin.sym} 1980 2120 0 0 {name=l91 lab=VPC}
C {lab_pin.sym} 2020 2090 0 1 {name=l92 lab=C_DIV}
C {lab_pin.sym} 2020 2120 0 1 {name=l93 lab=VDD}
T {cascode, out to VDD-0.4} 2040 2165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2120 0 0 {name=MO_BUF L=1 W=8 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2150 0 1 {name=l94 lab=C_BUF}
C {lab_pin.sym} 2380 2120 0 0 {name=l95 lab=VP}
C {lab_pin.sym} 2420 2090 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 2420 2120 0 1 {name=l97 lab=VDD}
T {5 x 10 uA} 2440 2165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2120 0 0 {name=MK_BUF L=1 W=8 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2150 0 1 {name=l98 lab=IB_BUF}
C {lab_pin.sym} 2780 2120 0 0 {name=l99 lab=VPC}
C {lab_pin.sym} 2820 2090 0 1 {name=l100 lab=C_BUF}
C {lab_pin.sym} 2820 2120 0 1 {name=l101 lab=VDD}
T {cascode, out to VDD-0.4} 2840 2165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MO_WIN L=1 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=w102 lab=C_WIN}
C {lab_pin.sym} -20 2400 0 0 {name=w103 lab=VP}
C {lab_pin.sym} 20 2370 0 1 {name=w104 lab=VDD}
C {lab_pin.sym} 20 2400 0 1 {name=w105 lab=VDD}
T {2 x 10 uA, window alone} 40 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=MK_WIN L=1 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2430 0 1 {name=w106 lab=IB_WIN}
C {lab_pin.sym} 380 2400 0 0 {name=w107 lab=VPC}
C {lab_pin.sym} 420 2370 0 1 {name=w108 lab=C_WIN}
C {lab_pin.sym} 420 2400 0 1 {name=w109 lab=VDD}
T {cascode, out to VDD-0.4} 440 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2680 0 0 {name=MO_AUX L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2710 0 1 {name=a102 lab=C_AUX}
C {lab_pin.sym} -20 2680 0 0 {name=a103 lab=VP}
C {lab_pin.sym} 20 2650 0 1 {name=a104 lab=VDD}
C {lab_pin.sym} 20 2680 0 1 {name=a105 lab=VDD}
T {10 uA, duty monitor alone} 40 2725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2680 0 0 {name=MK_AUX L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2710 0 1 {name=a106 lab=IB_AUX}
C {lab_pin.sym} 380 2680 0 0 {name=a107 lab=VPC}
C {lab_pin.sym} 420 2650 0 1 {name=a108 lab=C_AUX}
C {lab_pin.sym} 420 2680 0 1 {name=a109 lab=VDD}
T {cascode, out to VDD-0.4} 440 2725 0 0 0.2 0.2 {}
T {Range of the tail and pump references: 0.5, 1.0 or 1.5, for a coil of Q 9 to 13; W=8 units as the outputs above} -40 2840 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2960 0 0 {name=MO_VCOL L=1 W=8 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2990 0 1 {name=r1 lab=C_VCOL}
C {lab_pin.sym} 780 2960 0 0 {name=r2 lab=VP}
C {lab_pin.sym} 820 2930 0 1 {name=r3 lab=VDD}
C {lab_pin.sym} 820 2960 0 1 {name=r4 lab=VDD}
T {5 x 10 uA, half of IB_VCO, on unless RLO} 840 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2960 0 0 {name=MK_VCOL L=1 W=8 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2990 0 1 {name=r5 lab=D_VCOL}
C {lab_pin.sym} 1180 2960 0 0 {name=r6 lab=VPC}
C {lab_pin.sym} 1220 2930 0 1 {name=r7 lab=C_VCOL}
C {lab_pin.sym} 1220 2960 0 1 {name=r8 lab=VDD}
T {cascode, always on} 1240 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2960 0 0 {name=MO_VCOH L=1 W=8 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2990 0 1 {name=r9 lab=C_VCOH}
C {lab_pin.sym} 1580 2960 0 0 {name=r10 lab=VP}
C {lab_pin.sym} 1620 2930 0 1 {name=r11 lab=VDD}
C {lab_pin.sym} 1620 2960 0 1 {name=r12 lab=VDD}
T {5 x 10 uA, half of IB_VCO, on if RHI} 1640 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2960 0 0 {name=MK_VCOH L=1 W=8 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2990 0 1 {name=r13 lab=D_VCOH}
C {lab_pin.sym} 1980 2960 0 0 {name=r14 lab=VPC}
C {lab_pin.sym} 2020 2930 0 1 {name=r15 lab=C_VCOH}
C {lab_pin.sym} 2020 2960 0 1 {name=r16 lab=VDD}
T {cascode, always on} 2040 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3240 0 0 {name=MO_CPL L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=r17 lab=C_CPL}
C {lab_pin.sym} -20 3240 0 0 {name=r18 lab=VP}
C {lab_pin.sym} 20 3210 0 1 {name=r19 lab=VDD}
C {lab_pin.sym} 20 3240 0 1 {name=r20 lab=VDD}
T {10 uA, half of IB_CP, on unless RLO} 40 3285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3240 0 0 {name=MK_CPL L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3270 0 1 {name=r21 lab=D_CPL}
C {lab_pin.sym} 380 3240 0 0 {name=r22 lab=VPC}
C {lab_pin.sym} 420 3210 0 1 {name=r23 lab=C_CPL}
C {lab_pin.sym} 420 3240 0 1 {name=r24 lab=VDD}
T {cascode, always on} 440 3285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 3240 0 0 {name=MO_CPH L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3270 0 1 {name=r25 lab=C_CPH}
C {lab_pin.sym} 780 3240 0 0 {name=r26 lab=VP}
C {lab_pin.sym} 820 3210 0 1 {name=r27 lab=VDD}
C {lab_pin.sym} 820 3240 0 1 {name=r28 lab=VDD}
T {10 uA, half of IB_CP, on if RHI} 840 3285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3240 0 0 {name=MK_CPH L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3270 0 1 {name=r29 lab=D_CPH}
C {lab_pin.sym} 1180 3240 0 0 {name=r30 lab=VPC}
C {lab_pin.sym} 1220 3210 0 1 {name=r31 lab=C_CPH}
C {lab_pin.sym} 1220 3240 0 1 {name=r32 lab=VDD}
T {cascode, always on} 1240 3285 0 0 0.2 0.2 {}
T {Range switches steer each half to its output or to VSS, so VPC and the mirrors never switch} -40 3400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3520 0 0 {name=MRI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3550 0 1 {name=r33 lab=RLOB}
C {lab_pin.sym} -20 3520 0 0 {name=r34 lab=RLO}
C {lab_pin.sym} 20 3490 0 1 {name=r35 lab=VDD}
C {lab_pin.sym} 20 3520 0 1 {name=r36 lab=VDD}
T {RLO inverter} 40 3565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3520 0 0 {name=MRI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3490 0 1 {name=r37 lab=RLOB}
C {lab_pin.sym} 380 3520 0 0 {name=r38 lab=RLO}
C {lab_pin.sym} 420 3550 0 1 {name=r39 lab=VSS}
C {lab_pin.sym} 420 3520 0 1 {name=r40 lab=VSS}
T {RLO inverter} 440 3565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 3520 0 0 {name=MRI3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3550 0 1 {name=r41 lab=RHIB}
C {lab_pin.sym} 780 3520 0 0 {name=r42 lab=RHI}
C {lab_pin.sym} 820 3490 0 1 {name=r43 lab=VDD}
C {lab_pin.sym} 820 3520 0 1 {name=r44 lab=VDD}
T {RHI inverter} 840 3565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3520 0 0 {name=MRI4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3490 0 1 {name=r45 lab=RHIB}
C {lab_pin.sym} 1180 3520 0 0 {name=r46 lab=RHI}
C {lab_pin.sym} 1220 3550 0 1 {name=r47 lab=VSS}
C {lab_pin.sym} 1220 3520 0 1 {name=r48 lab=VSS}
T {RHI inverter} 1240 3565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3800 0 0 {name=MSVL1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3830 0 1 {name=r201 lab=IVI}
C {lab_pin.sym} -20 3800 0 0 {name=r202 lab=RLO}
C {lab_pin.sym} 20 3770 0 1 {name=r203 lab=D_VCOL}
C {lab_pin.sym} 20 3800 0 1 {name=r204 lab=VDD}
T {pfet to IB_VCO unless RLO, the diode sits near 1 V} 40 3845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3800 0 0 {name=MSVL2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3770 0 1 {name=r205 lab=VSS}
C {lab_pin.sym} 380 3800 0 0 {name=r206 lab=RLO}
C {lab_pin.sym} 420 3830 0 1 {name=r207 lab=D_VCOL}
C {lab_pin.sym} 420 3800 0 1 {name=r208 lab=VSS}
T {to VSS with RLO} 440 3845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 3800 0 0 {name=MSVH1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3830 0 1 {name=r209 lab=IVI}
C {lab_pin.sym} 780 3800 0 0 {name=r210 lab=RHIB}
C {lab_pin.sym} 820 3770 0 1 {name=r211 lab=D_VCOH}
C {lab_pin.sym} 820 3800 0 1 {name=r212 lab=VDD}
T {pfet to IB_VCO with RHI} 840 3845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3800 0 0 {name=MSVH2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3770 0 1 {name=r213 lab=VSS}
C {lab_pin.sym} 1180 3800 0 0 {name=r214 lab=RHIB}
C {lab_pin.sym} 1220 3830 0 1 {name=r215 lab=D_VCOH}
C {lab_pin.sym} 1220 3800 0 1 {name=r216 lab=VSS}
T {to VSS unless RHI} 1240 3845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3800 0 0 {name=MSCL1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3830 0 1 {name=r217 lab=IB_CP}
C {lab_pin.sym} 1580 3800 0 0 {name=r218 lab=RLO}
C {lab_pin.sym} 1620 3770 0 1 {name=r219 lab=D_CPL}
C {lab_pin.sym} 1620 3800 0 1 {name=r220 lab=VDD}
T {pfet to IB_CP unless RLO} 1640 3845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3800 0 0 {name=MSCL2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3770 0 1 {name=r221 lab=VSS}
C {lab_pin.sym} 1980 3800 0 0 {name=r222 lab=RLO}
C {lab_pin.sym} 2020 3830 0 1 {name=r223 lab=D_CPL}
C {lab_pin.sym} 2020 3800 0 1 {name=r224 lab=VSS}
T {to VSS with RLO} 2040 3845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 3800 0 0 {name=MSCH1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 3830 0 1 {name=r225 lab=IB_CP}
C {lab_pin.sym} 2380 3800 0 0 {name=r226 lab=RHIB}
C {lab_pin.sym} 2420 3770 0 1 {name=r227 lab=D_CPH}
C {lab_pin.sym} 2420 3800 0 1 {name=r228 lab=VDD}
T {pfet to IB_CP with RHI} 2440 3845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 3800 0 0 {name=MSCH2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 3770 0 1 {name=r229 lab=VSS}
C {lab_pin.sym} 2780 3800 0 0 {name=r230 lab=RHIB}
C {lab_pin.sym} 2820 3830 0 1 {name=r231 lab=D_CPH}
C {lab_pin.sym} 2820 3800 0 1 {name=r232 lab=VSS}
T {to VSS unless RHI} 2840 3845 0 0 0.2 0.2 {}
T {Oscillator enable: IB_VCO, range legs included, reaches its output only while EN_VCO is high;
the cascode keeps running into VSS, so VP and VPC never move} -40 4080 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4280 0 0 {name=MEVI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4310 0 1 {name=e1 lab=ENVB}
C {lab_pin.sym} -20 4280 0 0 {name=e2 lab=EN_VCO}
C {lab_pin.sym} 20 4250 0 1 {name=e3 lab=VDD}
C {lab_pin.sym} 20 4280 0 1 {name=e4 lab=VDD}
T {EN_VCO inverter} 40 4325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 4280 0 0 {name=MEVI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4310 0 1 {name=e5 lab=VSS}
C {lab_pin.sym} 380 4280 0 0 {name=e6 lab=EN_VCO}
C {lab_pin.sym} 420 4250 0 1 {name=e7 lab=ENVB}
C {lab_pin.sym} 420 4280 0 1 {name=e8 lab=VSS}
T {EN_VCO inverter} 440 4325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 4280 0 0 {name=MEVP L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 4310 0 1 {name=e9 lab=IB_VCO}
C {lab_pin.sym} 780 4280 0 0 {name=e10 lab=ENVB}
C {lab_pin.sym} 820 4250 0 1 {name=e11 lab=IVI}
C {lab_pin.sym} 820 4280 0 1 {name=e12 lab=VDD}
T {pass, 150 uA at range 1.5 with about 20 mV drop} 840 4325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 4280 0 0 {name=MEVD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 4310 0 1 {name=e13 lab=VSS}
C {lab_pin.sym} 1180 4280 0 0 {name=e14 lab=ENVB}
C {lab_pin.sym} 1220 4250 0 1 {name=e15 lab=IVI}
C {lab_pin.sym} 1220 4280 0 1 {name=e16 lab=VSS}
T {off: the legs run into VSS} 1240 4325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 4280 0 0 {name=MEVC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 4310 0 1 {name=e17 lab=VSS}
C {lab_pin.sym} 1580 4280 0 0 {name=e18 lab=ENVB}
C {lab_pin.sym} 1620 4250 0 1 {name=e19 lab=IB_VCO}
C {lab_pin.sym} 1620 4280 0 1 {name=e20 lab=VSS}
T {off: the tail's diode and gates to VSS} 1640 4325 0 0 0.2 0.2 {}
