v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pll_duty_mon.sch    duty monitor, RC averages and clocked latch
------------------------------------------------------------} -440 -500 0 0 0.35 0.35 {}
C {iopin.sym} -400 -250 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -170 0 0 {name=p3 lab=CLKP}
C {ipin.sym} -400 -130 0 0 {name=p4 lab=CLKN}
C {ipin.sym} -400 -90 0 0 {name=p5 lab=CLK}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=IB}
C {opin.sym} -400 -10 0 0 {name=p7 lab=DUTY_HI}
T {RC averages} -40 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R1 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l1 lab=CLKP}
C {lab_pin.sym} 0 230 0 1 {name=l2 lab=AVP}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=VSS}
T {20 k, 20 ns with C1} 40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R2 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 1 {name=l4 lab=CLKN}
C {lab_pin.sym} 400 230 0 1 {name=l5 lab=AVN}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=VSS}
T {20 k, 20 ns with C2} 440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l7 lab=AVP}
C {lab_pin.sym} 800 230 0 1 {name=l8 lab=VSS}
T {1 pF, ripple 6 mV pp at 4 GHz} 840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l9 lab=AVN}
C {lab_pin.sym} 1200 230 0 1 {name=l10 lab=VSS}
T {1 pF, ripple 6 mV pp at 4 GHz} 1240 245 0 0 0.2 0.2 {}
T {StrongARM comparator} -40 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l11 lab=XP}
C {lab_pin.sym} -20 680 0 0 {name=l12 lab=AVP}
C {lab_pin.sym} 20 710 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 20 680 0 1 {name=l14 lab=VSS}
T {4/1 pair, long L for matching} 40 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 680 0 0 {name=M2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 650 0 1 {name=l15 lab=XN}
C {lab_pin.sym} 380 680 0 0 {name=l16 lab=AVN}
C {lab_pin.sym} 420 710 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 420 680 0 1 {name=l18 lab=VSS}
T {4/1 pair, long L for matching} 440 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 680 0 0 {name=M3 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 650 0 1 {name=l19 lab=OUTP}
C {lab_pin.sym} 780 680 0 0 {name=l20 lab=OUTN}
C {lab_pin.sym} 820 710 0 1 {name=l21 lab=XP}
C {lab_pin.sym} 820 680 0 1 {name=l22 lab=VSS}
T {latch, L 0.3 for matching} 840 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 680 0 0 {name=M4 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 650 0 1 {name=l23 lab=OUTN}
C {lab_pin.sym} 1180 680 0 0 {name=l24 lab=OUTP}
C {lab_pin.sym} 1220 710 0 1 {name=l25 lab=XN}
C {lab_pin.sym} 1220 680 0 1 {name=l26 lab=VSS}
T {latch, L 0.3 for matching} 1240 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 680 0 0 {name=M5 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 710 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} 1580 680 0 0 {name=l28 lab=OUTN}
C {lab_pin.sym} 1620 650 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1620 680 0 1 {name=l30 lab=VDD}
T {latch, L 0.3 for matching} 1640 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 680 0 0 {name=M6 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 710 0 1 {name=l31 lab=OUTN}
C {lab_pin.sym} 1980 680 0 0 {name=l32 lab=OUTP}
C {lab_pin.sym} 2020 650 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 2020 680 0 1 {name=l34 lab=VDD}
T {latch, L 0.3 for matching} 2040 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 680 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 710 0 1 {name=l35 lab=OUTP}
C {lab_pin.sym} 2380 680 0 0 {name=l36 lab=CLK}
C {lab_pin.sym} 2420 650 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 2420 680 0 1 {name=l38 lab=VDD}
T {precharge while CLK low} 2440 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 680 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 710 0 1 {name=l39 lab=OUTN}
C {lab_pin.sym} 2780 680 0 0 {name=l40 lab=CLK}
C {lab_pin.sym} 2820 650 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 2820 680 0 1 {name=l42 lab=VDD}
T {precharge while CLK low} 2840 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l43 lab=XP}
C {lab_pin.sym} -20 960 0 0 {name=l44 lab=CLK}
C {lab_pin.sym} 20 930 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 20 960 0 1 {name=l46 lab=VDD}
T {precharge while CLK low} 40 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 960 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 990 0 1 {name=l47 lab=XN}
C {lab_pin.sym} 380 960 0 0 {name=l48 lab=CLK}
C {lab_pin.sym} 420 930 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 420 960 0 1 {name=l50 lab=VDD}
T {precharge while CLK low} 440 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l51 lab=TAIL}
C {lab_pin.sym} 780 960 0 0 {name=l52 lab=CLK}
C {lab_pin.sym} 820 990 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 820 960 0 1 {name=l54 lab=VSS}
T {clocked tail} 840 1005 0 0 0.2 0.2 {}
T {SR latch and output} -40 1320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l55 lab=Q}
C {lab_pin.sym} -20 1440 0 0 {name=l56 lab=OUTP}
C {lab_pin.sym} 20 1410 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 20 1440 0 1 {name=l58 lab=VDD}
T {SR latch, set on OUTP low} 40 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1440 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l59 lab=Q}
C {lab_pin.sym} 380 1440 0 0 {name=l60 lab=QB}
C {lab_pin.sym} 420 1410 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 420 1440 0 1 {name=l62 lab=VDD}
T {SR latch} 440 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1440 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1410 0 1 {name=l63 lab=Q}
C {lab_pin.sym} 780 1440 0 0 {name=l64 lab=OUTP}
C {lab_pin.sym} 820 1470 0 1 {name=l65 lab=NQ}
C {lab_pin.sym} 820 1440 0 1 {name=l66 lab=VSS}
T {SR latch} 840 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1440 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 1 {name=l67 lab=NQ}
C {lab_pin.sym} 1180 1440 0 0 {name=l68 lab=QB}
C {lab_pin.sym} 1220 1470 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1220 1440 0 1 {name=l70 lab=VSS}
T {SR latch} 1240 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1440 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l71 lab=QB}
C {lab_pin.sym} 1580 1440 0 0 {name=l72 lab=OUTN}
C {lab_pin.sym} 1620 1410 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1620 1440 0 1 {name=l74 lab=VDD}
T {SR latch, reset on OUTN low} 1640 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1440 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l75 lab=QB}
C {lab_pin.sym} 1980 1440 0 0 {name=l76 lab=Q}
C {lab_pin.sym} 2020 1410 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 2020 1440 0 1 {name=l78 lab=VDD}
T {SR latch} 2040 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1440 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1410 0 1 {name=l79 lab=QB}
C {lab_pin.sym} 2380 1440 0 0 {name=l80 lab=OUTN}
C {lab_pin.sym} 2420 1470 0 1 {name=l81 lab=NQB}
C {lab_pin.sym} 2420 1440 0 1 {name=l82 lab=VSS}
T {SR latch} 2440 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1440 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1410 0 1 {name=l83 lab=NQB}
C {lab_pin.sym} 2780 1440 0 0 {name=l84 lab=Q}
C {lab_pin.sym} 2820 1470 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 2820 1440 0 1 {name=l86 lab=VSS}
T {SR latch} 2840 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1720 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1750 0 1 {name=l87 lab=DUTY_HI}
C {lab_pin.sym} -20 1720 0 0 {name=l88 lab=QB}
C {lab_pin.sym} 20 1690 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 20 1720 0 1 {name=l90 lab=VDD}
T {drives the synchroniser} 40 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1720 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1690 0 1 {name=l91 lab=DUTY_HI}
C {lab_pin.sym} 380 1720 0 0 {name=l92 lab=QB}
C {lab_pin.sym} 420 1750 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 420 1720 0 1 {name=l94 lab=VSS}
T {drives the synchroniser} 440 1765 0 0 0.2 0.2 {}
T {Bias diode} -40 2080 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M22 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l95 lab=IB}
C {lab_pin.sym} -20 2200 0 0 {name=l96 lab=IB}
C {lab_pin.sym} 20 2230 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l98 lab=VSS}
T {IB_AUX alone, 10 uA, not mirrored} 40 2245 0 0 0.2 0.2 {}
