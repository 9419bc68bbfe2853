v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pll_pfd.sch    tri-state phase-frequency detector
------------------------------------------------------------} -440 -500 0 0 0.35 0.35 {}
C {iopin.sym} -400 -250 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -170 0 0 {name=p3 lab=REF}
C {ipin.sym} -400 -130 0 0 {name=p4 lab=FB}
C {opin.sym} -400 -90 0 0 {name=p5 lab=UP}
C {opin.sym} -400 -50 0 0 {name=p6 lab=UPB}
C {opin.sym} -400 -10 0 0 {name=p7 lab=DN}
C {opin.sym} -400 30 0 0 {name=p8 lab=DNB}
T {Flip-flops} -40 80 0 0 0.4 0.4 {}
C {sky130_stdcells/dfrtp_1.sym} 0 200 0 0 {name=XFU VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 180 0 0 {name=l1 lab=REF}
C {lab_pin.sym} -90 200 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -90 220 0 0 {name=l3 lab=RSTB}
C {lab_pin.sym} 90 180 0 1 {name=l4 lab=QU}
T {set by REF} 40 245 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 400 200 0 0 {name=XFD VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 310 180 0 0 {name=l5 lab=FB}
C {lab_pin.sym} 310 200 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 310 220 0 0 {name=l7 lab=RSTB}
C {lab_pin.sym} 490 180 0 1 {name=l8 lab=QD}
T {set by FB} 440 245 0 0 0.2 0.2 {}
T {Reset} -40 560 0 0 0.4 0.4 {}
C {sky130_stdcells/a21oi_2.sym} 0 680 0 0 {name=XR1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -80 640 0 0 {name=l9 lab=QU}
C {lab_pin.sym} -80 680 0 0 {name=l10 lab=QD}
C {lab_pin.sym} -80 720 0 0 {name=l11 lab=HOLD}
C {lab_pin.sym} 80 680 0 1 {name=l12 lab=RSTB}
T {one stage, sets the reset pulse} 40 725 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 400 680 0 0 {name=XR2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 660 0 0 {name=l13 lab=QU}
C {lab_pin.sym} 340 700 0 0 {name=l14 lab=QD}
C {lab_pin.sym} 460 680 0 1 {name=l15 lab=BOTH}
T {stretches RSTB past Q falling} 440 725 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 800 680 0 0 {name=XR3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 680 0 0 {name=l16 lab=BOTH}
C {lab_pin.sym} 840 680 0 1 {name=l17 lab=HOLD}
T {master latch needs the longer reset} 840 725 0 0 0.2 0.2 {}
T {Output drivers} -40 1040 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 0 1160 0 0 {name=XUPB1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1160 0 0 {name=l18 lab=QU}
C {lab_pin.sym} 40 1160 0 1 {name=l19 lab=UPB1}
T {edge matched to DN} 40 1205 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 1160 0 0 {name=XUPB2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 1160 0 0 {name=l20 lab=UPB1}
C {lab_pin.sym} 440 1160 0 1 {name=l21 lab=UPB2}
C {sky130_stdcells/inv_2.sym} 800 1160 0 0 {name=XUPB3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 1160 0 0 {name=l22 lab=UPB2}
C {lab_pin.sym} 840 1160 0 1 {name=l23 lab=UPB}
T {drives MSU1} 840 1205 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 1160 0 0 {name=XDN1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 1160 0 0 {name=l24 lab=QD}
C {lab_pin.sym} 1240 1160 0 1 {name=l25 lab=DN1}
T {edge matched to UPB} 1240 1205 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1600 1160 0 0 {name=XDN2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1560 1160 0 0 {name=l26 lab=DN1}
C {lab_pin.sym} 1640 1160 0 1 {name=l27 lab=DN}
T {drives MSD1} 1640 1205 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2000 1160 0 0 {name=XUP1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 1160 0 0 {name=l28 lab=QU}
C {lab_pin.sym} 2040 1160 0 1 {name=l29 lab=UP1}
T {one stage behind UPB} 2040 1205 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2400 1160 0 0 {name=XUP2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2360 1160 0 0 {name=l30 lab=UP1}
C {lab_pin.sym} 2440 1160 0 1 {name=l31 lab=UP2}
C {sky130_stdcells/inv_1.sym} 2800 1160 0 0 {name=XUP3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2760 1160 0 0 {name=l32 lab=UP2}
C {lab_pin.sym} 2840 1160 0 1 {name=l33 lab=UP3}
C {sky130_stdcells/inv_2.sym} 0 1440 0 0 {name=XUP4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1440 0 0 {name=l34 lab=UP3}
C {lab_pin.sym} 40 1440 0 1 {name=l35 lab=UP}
T {drives MSU2} 40 1485 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 1440 0 0 {name=XDNB1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 1440 0 0 {name=l36 lab=QD}
C {lab_pin.sym} 440 1440 0 1 {name=l37 lab=DNB1}
T {one stage behind DN} 440 1485 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 1440 0 0 {name=XDNB2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 1440 0 0 {name=l38 lab=DNB1}
C {lab_pin.sym} 840 1440 0 1 {name=l39 lab=DNB2}
C {sky130_stdcells/inv_2.sym} 1200 1440 0 0 {name=XDNB3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 1440 0 0 {name=l40 lab=DNB2}
C {lab_pin.sym} 1240 1440 0 1 {name=l41 lab=DNB}
T {drives MSD2} 1240 1485 0 0 0.2 0.2 {}
