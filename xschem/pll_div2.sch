v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pll_div2.sch    CML master-slave divide-by-2
------------------------------------------------------------} -440 -500 0 0 0.35 0.35 {}
C {iopin.sym} -400 -250 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -170 0 0 {name=p3 lab=CKP}
C {ipin.sym} -400 -130 0 0 {name=p4 lab=CKN}
C {opin.sym} -400 -90 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -50 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -10 0 0 {name=p7 lab=IB}
T {Bias and clock coupling} -40 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
T {50 uA reference diode} 40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R1 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 400 230 0 1 {name=l6 lab=VCM}
C {lab_pin.sym} 380 200 0 0 {name=l7 lab=VSS}
T {clock gates at 0.67 VDD} 440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=R2 W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 1 {name=l8 lab=VCM}
C {lab_pin.sym} 800 230 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 780 200 0 0 {name=l10 lab=VSS}
T {clock gates at 0.67 VDD} 840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l11 lab=CKP}
C {lab_pin.sym} 1200 230 0 1 {name=l12 lab=GP}
T {50 fF, tank sees about 12 fF} 1240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 1 {name=l13 lab=CKN}
C {lab_pin.sym} 1600 230 0 1 {name=l14 lab=GN}
T {50 fF, tank sees about 12 fF} 1640 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=R3 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 0 1 {name=l15 lab=GP}
C {lab_pin.sym} 2000 230 0 1 {name=l16 lab=VCM}
C {lab_pin.sym} 1980 200 0 0 {name=l17 lab=VSS}
T {21 kohm, high-pass near 0.1 GHz} 2040 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 200 0 0 {name=R4 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 170 0 1 {name=l18 lab=GN}
C {lab_pin.sym} 2400 230 0 1 {name=l19 lab=VCM}
C {lab_pin.sym} 2380 200 0 0 {name=l20 lab=VSS}
T {21 kohm, high-pass near 0.1 GHz} 2440 245 0 0 0.2 0.2 {}
T {Master latch, tracks while CKN is high} -40 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=M11 L=0.5 W=72 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l21 lab=TAIL_M}
C {lab_pin.sym} -20 680 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 20 710 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 680 0 1 {name=l24 lab=VSS}
T {tail x18, 0.9 mA} 40 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 680 0 0 {name=M12 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 650 0 1 {name=l25 lab=SD_M}
C {lab_pin.sym} 380 680 0 0 {name=l26 lab=GN}
C {lab_pin.sym} 420 710 0 1 {name=l27 lab=TAIL_M}
C {lab_pin.sym} 420 680 0 1 {name=l28 lab=VSS}
T {lvt for headroom, tracks} 440 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 680 0 0 {name=M13 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 650 0 1 {name=l29 lab=SL_M}
C {lab_pin.sym} 780 680 0 0 {name=l30 lab=GP}
C {lab_pin.sym} 820 710 0 1 {name=l31 lab=TAIL_M}
C {lab_pin.sym} 820 680 0 1 {name=l32 lab=VSS}
T {lvt for headroom, holds} 840 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 680 0 0 {name=M14 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 650 0 1 {name=l33 lab=MN}
C {lab_pin.sym} 1180 680 0 0 {name=l34 lab=OUTN}
C {lab_pin.sym} 1220 710 0 1 {name=l35 lab=SD_M}
C {lab_pin.sym} 1220 680 0 1 {name=l36 lab=VSS}
T {12 um, 0.45 mA each} 1240 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 680 0 0 {name=M15 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 650 0 1 {name=l37 lab=MP}
C {lab_pin.sym} 1580 680 0 0 {name=l38 lab=OUTP}
C {lab_pin.sym} 1620 710 0 1 {name=l39 lab=SD_M}
C {lab_pin.sym} 1620 680 0 1 {name=l40 lab=VSS}
T {12 um, 0.45 mA each} 1640 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 680 0 0 {name=M16 L=0.15 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 650 0 1 {name=l41 lab=MN}
C {lab_pin.sym} 1980 680 0 0 {name=l42 lab=MP}
C {lab_pin.sym} 2020 710 0 1 {name=l43 lab=SL_M}
C {lab_pin.sym} 2020 680 0 1 {name=l44 lab=VSS}
T {twice the input pair, holds at 125 C} 2040 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 680 0 0 {name=M17 L=0.15 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 650 0 1 {name=l45 lab=MP}
C {lab_pin.sym} 2380 680 0 0 {name=l46 lab=MN}
C {lab_pin.sym} 2420 710 0 1 {name=l47 lab=SL_M}
C {lab_pin.sym} 2420 680 0 1 {name=l48 lab=VSS}
T {twice the input pair, holds at 125 C} 2440 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 680 0 0 {name=R11 W=2.85 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 650 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 2800 710 0 1 {name=l50 lab=MP}
C {lab_pin.sym} 2780 680 0 0 {name=l51 lab=VSS}
T {830 ohm, about 0.7 V swing} 2840 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=R12 W=2.85 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 930 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 0 990 0 1 {name=l53 lab=MN}
C {lab_pin.sym} -20 960 0 0 {name=l54 lab=VSS}
T {830 ohm, about 0.7 V swing} 40 1005 0 0 0.2 0.2 {}
T {Slave latch, tracks while CKP is high} -40 1320 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=M21 L=0.5 W=72 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l55 lab=TAIL_S}
C {lab_pin.sym} -20 1440 0 0 {name=l56 lab=IB}
C {lab_pin.sym} 20 1470 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 20 1440 0 1 {name=l58 lab=VSS}
T {tail x18, 0.9 mA} 40 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1440 0 0 {name=M22 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1410 0 1 {name=l59 lab=SD_S}
C {lab_pin.sym} 380 1440 0 0 {name=l60 lab=GP}
C {lab_pin.sym} 420 1470 0 1 {name=l61 lab=TAIL_S}
C {lab_pin.sym} 420 1440 0 1 {name=l62 lab=VSS}
T {lvt for headroom, tracks} 440 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1440 0 0 {name=M23 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1410 0 1 {name=l63 lab=SL_S}
C {lab_pin.sym} 780 1440 0 0 {name=l64 lab=GN}
C {lab_pin.sym} 820 1470 0 1 {name=l65 lab=TAIL_S}
C {lab_pin.sym} 820 1440 0 1 {name=l66 lab=VSS}
T {lvt for headroom, holds} 840 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1440 0 0 {name=M24 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 1 {name=l67 lab=OUTN}
C {lab_pin.sym} 1180 1440 0 0 {name=l68 lab=MP}
C {lab_pin.sym} 1220 1470 0 1 {name=l69 lab=SD_S}
C {lab_pin.sym} 1220 1440 0 1 {name=l70 lab=VSS}
T {12 um, 0.45 mA each} 1240 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1440 0 0 {name=M25 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1410 0 1 {name=l71 lab=OUTP}
C {lab_pin.sym} 1580 1440 0 0 {name=l72 lab=MN}
C {lab_pin.sym} 1620 1470 0 1 {name=l73 lab=SD_S}
C {lab_pin.sym} 1620 1440 0 1 {name=l74 lab=VSS}
T {12 um, 0.45 mA each} 1640 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1440 0 0 {name=M26 L=0.15 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1410 0 1 {name=l75 lab=OUTN}
C {lab_pin.sym} 1980 1440 0 0 {name=l76 lab=OUTP}
C {lab_pin.sym} 2020 1470 0 1 {name=l77 lab=SL_S}
C {lab_pin.sym} 2020 1440 0 1 {name=l78 lab=VSS}
T {twice the input pair, holds at 125 C} 2040 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1440 0 0 {name=M27 L=0.15 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1410 0 1 {name=l79 lab=OUTP}
C {lab_pin.sym} 2380 1440 0 0 {name=l80 lab=OUTN}
C {lab_pin.sym} 2420 1470 0 1 {name=l81 lab=SL_S}
C {lab_pin.sym} 2420 1440 0 1 {name=l82 lab=VSS}
T {twice the input pair, holds at 125 C} 2440 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 1440 0 0 {name=R21 W=2.85 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 1410 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 2800 1470 0 1 {name=l84 lab=OUTP}
C {lab_pin.sym} 2780 1440 0 0 {name=l85 lab=VSS}
T {830 ohm, about 0.7 V swing} 2840 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1720 0 0 {name=R22 W=2.85 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1690 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 0 1750 0 1 {name=l87 lab=OUTN}
C {lab_pin.sym} -20 1720 0 0 {name=l88 lab=VSS}
T {830 ohm, about 0.7 V swing} 40 1765 0 0 0.2 0.2 {}
