v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pll_duty_mon.sch    duty monitor, RC averages and clocked latch
------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=CLKP}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=CLKN}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=CLK}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=IB}
C {opin.sym} -400 -60 0 0 {name=p7 lab=DUTY_HI}
T {RC averages} -40 -140 0 0 0.3 0.3 {}
T {StrongARM comparator} -40 560 0 0 0.3 0.3 {}
T {SR latch and output} -40 1560 0 0 0.3 0.3 {}
T {Bias diode} 1360 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=CLKP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=AVP}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {20 k, 20 ns with C1} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 0 0 0 {name=R2 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 340 -30 0 1 {name=l4 lab=CLKN}
C {lab_pin.sym} 340 30 0 1 {name=l5 lab=AVN}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=VSS}
T {20 k, 20 ns with C2} 400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l7 lab=AVP}
C {lab_pin.sym} 0 290 0 1 {name=l8 lab=VSS}
T {1 pF, ripple 6 mV pp at 4 GHz} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 260 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l9 lab=AVN}
C {lab_pin.sym} 340 290 0 1 {name=l10 lab=VSS}
T {1 pF, ripple 6 mV pp at 4 GHz} 400 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l11 lab=XP}
C {lab_pin.sym} -20 960 0 0 {name=l12 lab=AVP}
C {lab_pin.sym} 20 990 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 20 960 0 1 {name=l14 lab=VSS}
T {4/1 pair, long L for matching} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 960 0 0 {name=M2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 930 0 1 {name=l15 lab=XN}
C {lab_pin.sym} 320 960 0 0 {name=l16 lab=AVN}
C {lab_pin.sym} 360 990 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 360 960 0 1 {name=l18 lab=VSS}
T {4/1 pair, long L for matching} 400 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M3 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=OUTP}
C {lab_pin.sym} -20 700 0 0 {name=l20 lab=OUTN}
C {lab_pin.sym} 20 730 0 1 {name=l21 lab=XP}
C {lab_pin.sym} 20 700 0 1 {name=l22 lab=VSS}
T {latch, L 0.3 for matching} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 700 0 0 {name=M4 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 670 0 1 {name=l23 lab=OUTN}
C {lab_pin.sym} 320 700 0 0 {name=l24 lab=OUTP}
C {lab_pin.sym} 360 730 0 1 {name=l25 lab=XN}
C {lab_pin.sym} 360 700 0 1 {name=l26 lab=VSS}
T {latch, L 0.3 for matching} 400 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M5 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} -20 440 0 0 {name=l28 lab=OUTN}
C {lab_pin.sym} 20 410 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 20 440 0 1 {name=l30 lab=VDD}
T {latch, L 0.3 for matching} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 440 0 0 {name=M6 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 470 0 1 {name=l31 lab=OUTN}
C {lab_pin.sym} 320 440 0 0 {name=l32 lab=OUTP}
C {lab_pin.sym} 360 410 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 360 440 0 1 {name=l34 lab=VDD}
T {latch, L 0.3 for matching} 400 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 440 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 470 0 1 {name=l35 lab=OUTP}
C {lab_pin.sym} 660 440 0 0 {name=l36 lab=CLK}
C {lab_pin.sym} 700 410 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 700 440 0 1 {name=l38 lab=VDD}
T {precharge while CLK low} 740 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 440 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 470 0 1 {name=l39 lab=OUTN}
C {lab_pin.sym} 1000 440 0 0 {name=l40 lab=CLK}
C {lab_pin.sym} 1040 410 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1040 440 0 1 {name=l42 lab=VDD}
T {precharge while CLK low} 1080 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 700 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 730 0 1 {name=l43 lab=XP}
C {lab_pin.sym} 660 700 0 0 {name=l44 lab=CLK}
C {lab_pin.sym} 700 670 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 700 700 0 1 {name=l46 lab=VDD}
T {precharge while CLK low} 740 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 700 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 730 0 1 {name=l47 lab=XN}
C {lab_pin.sym} 1000 700 0 0 {name=l48 lab=CLK}
C {lab_pin.sym} 1040 670 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1040 700 0 1 {name=l50 lab=VDD}
T {precharge while CLK low} 1080 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1220 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1190 0 1 {name=l51 lab=TAIL}
C {lab_pin.sym} -20 1220 0 0 {name=l52 lab=CLK}
C {lab_pin.sym} 20 1250 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 20 1220 0 1 {name=l54 lab=VSS}
T {clocked tail} 60 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l55 lab=Q}
C {lab_pin.sym} -20 1700 0 0 {name=l56 lab=OUTP}
C {lab_pin.sym} 20 1670 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 20 1700 0 1 {name=l58 lab=VDD}
T {SR latch, set on OUTP low} 60 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1700 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1730 0 1 {name=l59 lab=Q}
C {lab_pin.sym} 320 1700 0 0 {name=l60 lab=QB}
C {lab_pin.sym} 360 1670 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 360 1700 0 1 {name=l62 lab=VDD}
T {SR latch} 400 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1960 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1930 0 1 {name=l63 lab=Q}
C {lab_pin.sym} -20 1960 0 0 {name=l64 lab=OUTP}
C {lab_pin.sym} 20 1990 0 1 {name=l65 lab=NQ}
C {lab_pin.sym} 20 1960 0 1 {name=l66 lab=VSS}
T {SR latch} 60 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2220 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2190 0 1 {name=l67 lab=NQ}
C {lab_pin.sym} -20 2220 0 0 {name=l68 lab=QB}
C {lab_pin.sym} 20 2250 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 20 2220 0 1 {name=l70 lab=VSS}
T {SR latch} 60 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 1700 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1730 0 1 {name=l71 lab=QB}
C {lab_pin.sym} 660 1700 0 0 {name=l72 lab=OUTN}
C {lab_pin.sym} 700 1670 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 700 1700 0 1 {name=l74 lab=VDD}
T {SR latch, reset on OUTN low} 740 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1700 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1730 0 1 {name=l75 lab=QB}
C {lab_pin.sym} 1000 1700 0 0 {name=l76 lab=Q}
C {lab_pin.sym} 1040 1670 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1040 1700 0 1 {name=l78 lab=VDD}
T {SR latch} 1080 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1960 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1930 0 1 {name=l79 lab=QB}
C {lab_pin.sym} 660 1960 0 0 {name=l80 lab=OUTN}
C {lab_pin.sym} 700 1990 0 1 {name=l81 lab=NQB}
C {lab_pin.sym} 700 1960 0 1 {name=l82 lab=VSS}
T {SR latch} 740 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 2220 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 2190 0 1 {name=l83 lab=NQB}
C {lab_pin.sym} 660 2220 0 0 {name=l84 lab=Q}
C {lab_pin.sym} 700 2250 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 700 2220 0 1 {name=l86 lab=VSS}
T {SR latch} 740 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1700 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1730 0 1 {name=l87 lab=DUTY_HI}
C {lab_pin.sym} 1340 1700 0 0 {name=l88 lab=QB}
C {lab_pin.sym} 1380 1670 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1380 1700 0 1 {name=l90 lab=VDD}
T {drives the synchroniser} 1420 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1960 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1930 0 1 {name=l91 lab=DUTY_HI}
C {lab_pin.sym} 1340 1960 0 0 {name=l92 lab=QB}
C {lab_pin.sym} 1380 1990 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1380 1960 0 1 {name=l94 lab=VSS}
T {drives the synchroniser} 1420 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M22 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l95 lab=IB}
C {lab_pin.sym} 1380 0 0 0 {name=l96 lab=IB}
C {lab_pin.sym} 1420 30 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l98 lab=VSS}
T {IB_AUX share, 10 uA, not mirrored} 1460 40 0 0 0.2 0.2 {}
