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
L 4 80 -20 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -20 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
T {VDD} 75 -4 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {VSS} 75 16 0 1 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
T {INP} -75 -4 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
T {INN} -75 16 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=RSTB dir=in}
T {RSTB} -75 36 0 0 0.2 0.2 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=FB dir=out}
T {FB} 75 36 0 1 0.2 0.2 {}
T {@symname} -60 90 0 0 0.3 0.3 {}
T {@name} -60 -45 0 0 0.2 0.2 {}
T {pll_div16.sym    CML-to-CMOS converter and TSPC divide-by-16} -60 130 0 0 0.1 0.1 {hide=instance}
