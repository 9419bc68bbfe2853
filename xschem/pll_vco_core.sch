v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pll_vco_core.sch    NMOS cross-coupled pair and trimmed tail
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
T {Tail mirror, 24 fixed units and 31 binary units} -40 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=M3 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l9 lab=IB}
C {lab_pin.sym} -20 680 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 20 710 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 680 0 1 {name=l12 lab=VSS}
T {diode on IB from pll_bias, 100 uA at tt} 40 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 680 0 0 {name=M4 L=0.5 W=3.4 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 650 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 380 680 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 420 710 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 680 0 1 {name=l16 lab=VSS}
T {24 fixed units, never switched off} 440 725 0 0 0.2 0.2 {}
T {One unit is W 3.4 against the diode's 5, so I_unit is 0.68 IB (68 uA at tt). At the lock band the amplitude runs about 7 mV a unit above a 4.6-unit offset at ss_cold and 13 mV a unit at ff_hot, so the target needs 53 units at ss_cold and 25 at ff_hot. 0.68 IB centres that 2.14 to 1 spread in the law's 24 to 55 units, one to two codes from each end} -40 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 680 0 0 {name=MU0 L=0.5 W=3.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 650 0 1 {name=l17 lab=U0}
C {lab_pin.sym} 780 680 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 820 710 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 820 680 0 1 {name=l20 lab=VSS}
T {1 unit for T0, same device as the fixed units} 840 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=MS0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l21 lab=TAIL}
C {lab_pin.sym} 780 960 0 0 {name=l22 lab=T0}
C {lab_pin.sym} 820 990 0 1 {name=l23 lab=U0}
C {lab_pin.sym} 820 960 0 1 {name=l24 lab=VSS}
T {1 x 2 um series switch: it sits on top of its units as a cascode, so an on unit keeps its headroom and gains output resistance} 840 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 680 0 0 {name=MU1 L=0.5 W=3.4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 650 0 1 {name=l25 lab=U1}
C {lab_pin.sym} 1180 680 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 1220 710 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 680 0 1 {name=l28 lab=VSS}
T {2 units for T1, same device as the fixed units} 1240 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l29 lab=TAIL}
C {lab_pin.sym} 1180 960 0 0 {name=l30 lab=T1}
C {lab_pin.sym} 1220 990 0 1 {name=l31 lab=U1}
C {lab_pin.sym} 1220 960 0 1 {name=l32 lab=VSS}
T {2 x 2 um, 2 um a unit as for T0} 1240 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 680 0 0 {name=MU2 L=0.5 W=3.4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 650 0 1 {name=l33 lab=U2}
C {lab_pin.sym} 1580 680 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 1620 710 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1620 680 0 1 {name=l36 lab=VSS}
T {4 units for T2, same device as the fixed units} 1640 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 960 0 0 {name=MS2 L=0.15 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l37 lab=TAIL}
C {lab_pin.sym} 1580 960 0 0 {name=l38 lab=T2}
C {lab_pin.sym} 1620 990 0 1 {name=l39 lab=U2}
C {lab_pin.sym} 1620 960 0 1 {name=l40 lab=VSS}
T {4 x 2 um, 2 um a unit as for T0} 1640 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 680 0 0 {name=MU3 L=0.5 W=3.4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 650 0 1 {name=l41 lab=U3}
C {lab_pin.sym} 1980 680 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 2020 710 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2020 680 0 1 {name=l44 lab=VSS}
T {8 units for T3, same device as the fixed units} 2040 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 960 0 0 {name=MS3 L=0.15 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l45 lab=TAIL}
C {lab_pin.sym} 1980 960 0 0 {name=l46 lab=T3}
C {lab_pin.sym} 2020 990 0 1 {name=l47 lab=U3}
C {lab_pin.sym} 2020 960 0 1 {name=l48 lab=VSS}
T {8 x 2 um, 2 um a unit as for T0} 2040 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 680 0 0 {name=MU4 L=0.5 W=3.4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 650 0 1 {name=l49 lab=U4}
C {lab_pin.sym} 2380 680 0 0 {name=l50 lab=IB}
C {lab_pin.sym} 2420 710 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2420 680 0 1 {name=l52 lab=VSS}
T {16 units for T4, same device as the fixed units} 2440 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 960 0 0 {name=MS4 L=0.15 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 930 0 1 {name=l53 lab=TAIL}
C {lab_pin.sym} 2380 960 0 0 {name=l54 lab=T4}
C {lab_pin.sym} 2420 990 0 1 {name=l55 lab=U4}
C {lab_pin.sym} 2420 960 0 1 {name=l56 lab=VSS}
T {16 x 2 um, 2 um a unit as for T0} 2440 1005 0 0 0.2 0.2 {}
T {Series switches on the drain side keep the mirror gates common, so IB sees one fixed load whatever the code, and an off unit's drain falls to VSS with no current.} -40 1100 0 0 0.25 0.25 {}
