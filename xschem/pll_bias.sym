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
L 4 80 -20 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -20 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
T {VDD} 75 -4 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {VSS} 75 16 0 1 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
T {EN} -75 -4 0 0 0.2 0.2 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=IB_CP dir=out}
T {IB_CP} 75 36 0 1 0.2 0.2 {}
L 7 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=IB_VCO dir=out}
T {IB_VCO} 75 56 0 1 0.2 0.2 {}
L 7 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=IB_DIV dir=out}
T {IB_DIV} 75 76 0 1 0.2 0.2 {}
L 7 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=IB_BUF dir=out}
T {IB_BUF} 75 96 0 1 0.2 0.2 {}
L 7 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=IB_WIN dir=out}
T {IB_WIN} 75 116 0 1 0.2 0.2 {}
L 7 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=IB_AUX dir=out}
T {IB_AUX} 75 136 0 1 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=RLO dir=in}
T {RLO} -75 16 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=RHI dir=in}
T {RHI} -75 36 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=EN_VCO dir=in}
T {EN_VCO} -75 56 0 0 0.2 0.2 {}
T {@symname} -60 170 0 0 0.3 0.3 {}
T {@name} -60 -45 0 0 0.2 0.2 {}
T {pll_bias.sym    beta-multiplier current reference} -60 210 0 0 0.1 0.1 {hide=instance}
