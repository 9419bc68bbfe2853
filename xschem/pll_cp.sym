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
L 4 80 -20 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -20 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
T {VDD} 75 -4 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {VSS} 75 16 0 1 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=UP dir=in}
T {UP} -75 -4 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=UPB dir=in}
T {UPB} -75 16 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=DN dir=in}
T {DN} -75 36 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=DNB dir=in}
T {DNB} -75 56 0 0 0.2 0.2 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=IB dir=inout}
T {IB} 75 36 0 1 0.2 0.2 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=T0 dir=in}
T {T0} -75 76 0 0 0.2 0.2 {}
L 7 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=T1 dir=in}
T {T1} -75 96 0 0 0.2 0.2 {}
L 7 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=T2 dir=in}
T {T2} -75 116 0 0 0.2 0.2 {}
L 7 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=T3 dir=in}
T {T3} -75 136 0 0 0.2 0.2 {}
L 7 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=T4 dir=in}
T {T4} -75 156 0 0 0.2 0.2 {}
L 7 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=PRESET dir=in}
T {PRESET} -75 176 0 0 0.2 0.2 {}
L 7 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=VPRE dir=inout}
T {VPRE} 75 56 0 1 0.2 0.2 {}
L 7 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=VCTRL dir=inout}
T {VCTRL} 75 76 0 1 0.2 0.2 {}
T {@symname} -60 210 0 0 0.3 0.3 {}
T {@name} -60 -45 0 0 0.2 0.2 {}
T {pll_cp.sym    current-steering charge pump with preset} -60 250 0 0 0.1 0.1 {hide=instance}
