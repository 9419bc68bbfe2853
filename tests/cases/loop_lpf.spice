* loop_lpf.spice    pll_lpf netlist as xschem writes it
.subckt pll_lpf VCTRL VSS
*.PININFO VCTRL:B VSS:B
XR1 RZ1 VCTRL VSS sky130_fd_pr__res_high_po W=1.41 L=11.95 mult=1 m=1
XR2 RZ2 RZ1 VSS sky130_fd_pr__res_high_po W=1.41 L=11.95 mult=1 m=1
XR3 RZ3 RZ2 VSS sky130_fd_pr__res_high_po W=1.41 L=11.95 mult=1 m=1
XR4 RZ4 RZ3 VSS sky130_fd_pr__res_high_po W=1.41 L=11.95 mult=1 m=1
XR5 RZ5 RZ4 VSS sky130_fd_pr__res_high_po W=1.41 L=11.95 mult=1 m=1
XR6 RZ6 RZ5 VSS sky130_fd_pr__res_high_po W=1.41 L=11.95 mult=1 m=1
XR7 RZ7 RZ6 VSS sky130_fd_pr__res_high_po W=1.41 L=11.95 mult=1 m=1
XR8 RZ8 RZ7 VSS sky130_fd_pr__res_high_po W=1.41 L=11.95 mult=1 m=1
XR9 ZERO RZ8 VSS sky130_fd_pr__res_high_po W=1.41 L=11.95 mult=1 m=1
XC1 ZERO VSS sky130_fd_pr__cap_mim_m3_1 W=30.2 L=30.2 MF=8 m=8
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 W=14.4 L=14.4 MF=1 m=1
.ends
