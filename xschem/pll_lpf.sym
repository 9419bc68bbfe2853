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
L 4 80 -20 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -20 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VCTRL dir=inout}
T {VCTRL} 75 -4 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {VSS} 75 16 0 1 0.2 0.2 {}
T {@symname} -60 70 0 0 0.3 0.3 {}
T {@name} -60 -45 0 0 0.2 0.2 {}
T {pll_lpf.sym    second-order passive loop filter} -60 110 0 0 0.1 0.1 {hide=instance}
