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
L 4 80 -20 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -20 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
T {VDD} 75 -4 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {VSS} 75 16 0 1 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CKP dir=in}
T {CKP} -75 -4 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=CKN dir=in}
T {CKN} -75 16 0 0 0.2 0.2 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=OUTP dir=out}
T {OUTP} 75 36 0 1 0.2 0.2 {}
L 7 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=OUTN dir=out}
T {OUTN} 75 56 0 1 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IB dir=in}
T {IB} -75 36 0 0 0.2 0.2 {}
T {@symname} -60 110 0 0 0.3 0.3 {}
T {@name} -60 -45 0 0 0.2 0.2 {}
T {pll_div2.sym    CML master-slave divide-by-2} -60 150 0 0 0.1 0.1 {hide=instance}
