v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pll_vco_bank.sch    switched MIM bank and MOS varactor array
------------------------------------------------------------} -440 -500 0 0 0.35 0.35 {}
C {iopin.sym} -400 -250 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -400 -170 0 0 {name=p3 lab=VCTRL}
C {ipin.sym} -400 -130 0 0 {name=p4 lab=VB}
C {ipin.sym} -400 -90 0 0 {name=p5 lab=B0}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=B1}
C {ipin.sym} -400 -10 0 0 {name=p7 lab=B2}
C {ipin.sym} -400 30 0 0 {name=p8 lab=B3}
C {ipin.sym} -400 70 0 0 {name=p9 lab=B4}
C {iopin.sym} -400 110 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 150 0 0 {name=p11 lab=VSS}
T {Switched MIM bank} -40 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C0P model=cap_mim_m3_1 W=3.25 L=3.25 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 230 0 1 {name=l2 lab=SP0}
T {1 x 3.25 x 3.25 um (23.1 fF), 18.6 fF step at tt} 40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C0N model=cap_mim_m3_1 W=3.25 L=3.25 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l3 lab=OUTN}
C {lab_pin.sym} 400 230 0 1 {name=l4 lab=SN0}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MS0 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l5 lab=SP0}
C {lab_pin.sym} 780 200 0 0 {name=l6 lab=B0}
C {lab_pin.sym} 820 230 0 1 {name=l7 lab=SN0}
C {lab_pin.sym} 820 200 0 1 {name=l8 lab=VSS}
T {1 x 6 um, Q 40 at tt, 25 at ss} 840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 200 0 0 {name=RS0P W=0.35 L=8.8 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 1 {name=l9 lab=SP0}
C {lab_pin.sym} 1200 230 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 1180 200 0 0 {name=l11 lab=VSS}
T {65 kohm, switch node at VSS; xhigh_po for its small area, whose capacitance is the same on every bit} 1240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 200 0 0 {name=RS0N W=0.35 L=8.8 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 0 1 {name=l12 lab=SN0}
C {lab_pin.sym} 1600 230 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1580 200 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 200 0 0 {name=C1P model=cap_mim_m3_1 W=3.25 L=3.25 MF=2 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 1 {name=l15 lab=OUTP}
C {lab_pin.sym} 2000 230 0 1 {name=l16 lab=SP1}
T {2 x 3.25 x 3.25 um} 2040 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 200 0 0 {name=C1N model=cap_mim_m3_1 W=3.25 L=3.25 MF=2 spiceprefix=X}
C {lab_pin.sym} 2400 170 0 1 {name=l17 lab=OUTN}
C {lab_pin.sym} 2400 230 0 1 {name=l18 lab=SN1}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MS1 L=0.15 W=6 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l19 lab=SP1}
C {lab_pin.sym} 2780 200 0 0 {name=l20 lab=B1}
C {lab_pin.sym} 2820 230 0 1 {name=l21 lab=SN1}
C {lab_pin.sym} 2820 200 0 1 {name=l22 lab=VSS}
T {2 x 6 um} 2840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 480 0 0 {name=RS1P W=0.35 L=8.8 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 450 0 1 {name=l23 lab=SP1}
C {lab_pin.sym} 0 510 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} -20 480 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 400 480 0 0 {name=RS1N W=0.35 L=8.8 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 450 0 1 {name=l26 lab=SN1}
C {lab_pin.sym} 400 510 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 380 480 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 480 0 0 {name=C2P model=cap_mim_m3_1 W=3.25 L=3.25 MF=4 spiceprefix=X}
C {lab_pin.sym} 800 450 0 1 {name=l29 lab=OUTP}
C {lab_pin.sym} 800 510 0 1 {name=l30 lab=SP2}
T {4 x 3.25 x 3.25 um} 840 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 480 0 0 {name=C2N model=cap_mim_m3_1 W=3.25 L=3.25 MF=4 spiceprefix=X}
C {lab_pin.sym} 1200 450 0 1 {name=l31 lab=OUTN}
C {lab_pin.sym} 1200 510 0 1 {name=l32 lab=SN2}
C {sky130_fd_pr/nfet_01v8.sym} 1600 480 0 0 {name=MS2 L=0.15 W=6 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=l33 lab=SP2}
C {lab_pin.sym} 1580 480 0 0 {name=l34 lab=B2}
C {lab_pin.sym} 1620 510 0 1 {name=l35 lab=SN2}
C {lab_pin.sym} 1620 480 0 1 {name=l36 lab=VSS}
T {4 x 6 um} 1640 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2000 480 0 0 {name=RS2P W=0.35 L=8.8 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 450 0 1 {name=l37 lab=SP2}
C {lab_pin.sym} 2000 510 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1980 480 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2400 480 0 0 {name=RS2N W=0.35 L=8.8 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 450 0 1 {name=l40 lab=SN2}
C {lab_pin.sym} 2400 510 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 2380 480 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 480 0 0 {name=C3P model=cap_mim_m3_1 W=3.25 L=3.25 MF=8 spiceprefix=X}
C {lab_pin.sym} 2800 450 0 1 {name=l43 lab=OUTP}
C {lab_pin.sym} 2800 510 0 1 {name=l44 lab=SP3}
T {8 x 3.25 x 3.25 um} 2840 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 760 0 0 {name=C3N model=cap_mim_m3_1 W=3.25 L=3.25 MF=8 spiceprefix=X}
C {lab_pin.sym} 0 730 0 1 {name=l45 lab=OUTN}
C {lab_pin.sym} 0 790 0 1 {name=l46 lab=SN3}
C {sky130_fd_pr/nfet_01v8.sym} 400 760 0 0 {name=MS3 L=0.15 W=6 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 730 0 1 {name=l47 lab=SP3}
C {lab_pin.sym} 380 760 0 0 {name=l48 lab=B3}
C {lab_pin.sym} 420 790 0 1 {name=l49 lab=SN3}
C {lab_pin.sym} 420 760 0 1 {name=l50 lab=VSS}
T {8 x 6 um} 440 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 800 760 0 0 {name=RS3P W=0.35 L=8.8 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 730 0 1 {name=l51 lab=SP3}
C {lab_pin.sym} 800 790 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 780 760 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 760 0 0 {name=RS3N W=0.35 L=8.8 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 730 0 1 {name=l54 lab=SN3}
C {lab_pin.sym} 1200 790 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1180 760 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 760 0 0 {name=C4P model=cap_mim_m3_1 W=3.25 L=3.25 MF=16 spiceprefix=X}
C {lab_pin.sym} 1600 730 0 1 {name=l57 lab=OUTP}
C {lab_pin.sym} 1600 790 0 1 {name=l58 lab=SP4}
T {16 x 3.25 x 3.25 um} 1640 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 760 0 0 {name=C4N model=cap_mim_m3_1 W=3.25 L=3.25 MF=16 spiceprefix=X}
C {lab_pin.sym} 2000 730 0 1 {name=l59 lab=OUTN}
C {lab_pin.sym} 2000 790 0 1 {name=l60 lab=SN4}
C {sky130_fd_pr/nfet_01v8.sym} 2400 760 0 0 {name=MS4 L=0.15 W=6 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 730 0 1 {name=l61 lab=SP4}
C {lab_pin.sym} 2380 760 0 0 {name=l62 lab=B4}
C {lab_pin.sym} 2420 790 0 1 {name=l63 lab=SN4}
C {lab_pin.sym} 2420 760 0 1 {name=l64 lab=VSS}
T {16 x 6 um} 2440 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2800 760 0 0 {name=RS4P W=0.35 L=8.8 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 730 0 1 {name=l65 lab=SP4}
C {lab_pin.sym} 2800 790 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 2780 760 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1040 0 0 {name=RS4N W=0.35 L=8.8 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1010 0 1 {name=l68 lab=SN4}
C {lab_pin.sym} 0 1070 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} -20 1040 0 0 {name=l70 lab=VSS}
T {Switch nodes held at VSS, so an off switch never sees VDD plus the swing across its gate} 0 1260 0 0 0.25 0.25 {}
T {Varactor array} -40 1460 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1580 0 0 {name=CCP model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1550 0 1 {name=l71 lab=OUTP}
C {lab_pin.sym} 0 1610 0 1 {name=l72 lab=GP}
T {0.88 of the tank swing at the gate} 40 1625 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1580 0 0 {name=RBP W=0.69 L=5.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1550 0 1 {name=l73 lab=GP}
C {lab_pin.sym} 400 1610 0 1 {name=l74 lab=VB}
C {lab_pin.sym} 380 1580 0 0 {name=l75 lab=VSS}
T {3 kohm, gate settles in 3.5 ns} 440 1625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1580 0 0 {name=MVP L=0.5 W=4 nf=2 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1550 0 1 {name=l76 lab=VCTRL}
C {lab_pin.sym} 780 1580 0 0 {name=l77 lab=GP}
C {lab_pin.sym} 820 1610 0 1 {name=l78 lab=VCTRL}
C {lab_pin.sym} 820 1580 0 1 {name=l79 lab=VSS}
T {11 units W=4 nf=2 L=0.5, as the replica} 840 1625 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1580 0 0 {name=CCN model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1550 0 1 {name=l80 lab=OUTN}
C {lab_pin.sym} 1200 1610 0 1 {name=l81 lab=GN}
C {sky130_fd_pr/res_high_po.sym} 1600 1580 0 0 {name=RBN W=0.69 L=5.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1550 0 1 {name=l82 lab=GN}
C {lab_pin.sym} 1600 1610 0 1 {name=l83 lab=VB}
C {lab_pin.sym} 1580 1580 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1580 0 0 {name=MVN L=0.5 W=4 nf=2 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1550 0 1 {name=l85 lab=VCTRL}
C {lab_pin.sym} 1980 1580 0 0 {name=l86 lab=GN}
C {lab_pin.sym} 2020 1610 0 1 {name=l87 lab=VCTRL}
C {lab_pin.sym} 2020 1580 0 1 {name=l88 lab=VSS}
T {Fixed tank capacitance} -40 1940 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2060 0 0 {name=CFP model=cap_mim_m3_1 W=19.35 L=19.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2030 0 1 {name=l89 lab=OUTP}
C {lab_pin.sym} 0 2090 0 1 {name=l90 lab=VSS}
T {centred on the drawn bank: highest band at ss and lowest at ff equally inside the coverage} 40 2105 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2060 0 0 {name=CFN model=cap_mim_m3_1 W=19.35 L=19.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 2030 0 1 {name=l91 lab=OUTN}
C {lab_pin.sym} 400 2090 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2060 0 0 {name=CDP model=cap_mim_m3_1 W=3.25 L=3.25 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 2030 0 1 {name=l93 lab=OUTP}
C {lab_pin.sym} 800 2090 0 1 {name=l94 lab=VSS}
T {one bank unit in the array's 64th place, fixed} 840 2105 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2060 0 0 {name=CDN model=cap_mim_m3_1 W=3.25 L=3.25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 2030 0 1 {name=l95 lab=OUTN}
C {lab_pin.sym} 1200 2090 0 1 {name=l96 lab=VSS}
