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
L 4 80 -20 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -20 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUTP dir=inout}
T {OUTP} 75 -4 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=inout}
T {OUTN} 75 16 0 1 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IB dir=in}
T {IB} -75 -4 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=T0 dir=in}
T {T0} -75 16 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=T1 dir=in}
T {T1} -75 36 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=T2 dir=in}
T {T2} -75 56 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=T3 dir=in}
T {T3} -75 76 0 0 0.2 0.2 {}
L 7 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=T4 dir=in}
T {T4} -75 96 0 0 0.2 0.2 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
T {VSS} 75 36 0 1 0.2 0.2 {}
T {@symname} -60 130 0 0 0.3 0.3 {}
T {@name} -60 -45 0 0 0.2 0.2 {}
T {pll_vco_core.sym    NMOS cross-coupled pair and trimmed tail} -60 170 0 0 0.1 0.1 {hide=instance}
