v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -20 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
T {VDD} 75 -4 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {VSS} 75 16 0 1 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
T {EN} -75 -4 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=OUTP dir=in}
T {OUTP} -75 16 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=OUTN dir=in}
T {OUTN} -75 36 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VCTRL dir=in}
T {VCTRL} -75 56 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=IB dir=in}
T {IB} -75 76 0 0 0.2 0.2 {}
L 7 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=CLK dir=in}
T {CLK} -75 96 0 0 0.2 0.2 {}
L 7 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=ACLK dir=in}
T {ACLK} -75 116 0 0 0.2 0.2 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VB dir=out}
T {VB} 75 36 0 1 0.2 0.2 {}
L 7 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=VCEN dir=out}
T {VCEN} 75 56 0 1 0.2 0.2 {}
L 7 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=VC_HI dir=out}
T {VC_HI} 75 76 0 1 0.2 0.2 {}
L 7 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=VC_MID dir=out}
T {VC_MID} 75 96 0 1 0.2 0.2 {}
L 7 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=VC_LO dir=out}
T {VC_LO} 75 116 0 1 0.2 0.2 {}
L 7 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=AMP_HI dir=out}
T {AMP_HI} 75 136 0 1 0.2 0.2 {}
L 7 80 160 100 160 {}
B 5 97.5 157.5 102.5 162.5 {name=AMP_LO dir=out}
T {AMP_LO} 75 156 0 1 0.2 0.2 {}
T {@symname} -60 190 0 0 0.3 0.3 {}
T {@name} -60 -45 0 0 0.2 0.2 {}
T {pll_window.sym    window and amplitude comparators, VB and VCEN} -60 230 0 0 0.1 0.1 {hide=instance}
