v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pll_vco_core.sch    NMOS cross-coupled pair and tail mirror
------------------------------------------------------------} -440 -500 0 0 0.35 0.35 {}
C {iopin.sym} -400 -250 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -400 -170 0 0 {name=p3 lab=IB}
C {iopin.sym} -400 -130 0 0 {name=p4 lab=VSS}
C {ipin.sym} -400 -90 0 0 {name=p5 lab=T0}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=T1}
C {ipin.sym} -400 -10 0 0 {name=p7 lab=T2}
C {ipin.sym} -400 30 0 0 {name=p8 lab=T3}
C {ipin.sym} -400 70 0 0 {name=p9 lab=T4}
T {Cross-coupled pair} -40 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=OUTN}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
T {6 x 5 um, loop gain 2.3 at ss, L 0.15 for least tank load} 40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M2 L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l5 lab=OUTN}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=OUTP}
C {lab_pin.sym} 420 230 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 200 0 1 {name=l8 lab=VSS}
T {6 x 5 um, short for least tank load} 440 245 0 0 0.2 0.2 {}
T {Tail mirror} -40 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=M3 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l9 lab=IB}
C {lab_pin.sym} -20 680 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 20 710 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 680 0 1 {name=l12 lab=VSS}
T {100 uA diode} 40 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 680 0 0 {name=M4 L=0.5 W=5 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 650 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 380 680 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 420 710 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 680 0 1 {name=l16 lab=VSS}
T {x24, 2.4 mA tail for the AM-FM crossing} 440 725 0 0 0.2 0.2 {}
