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
B 5 97.5 -2.5 102.5 2.5 {name=OUTP dir=inout}
T {OUTP} 75 -4 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=inout}
T {OUTN} 75 16 0 1 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VCTRL dir=in}
T {VCTRL} -75 -4 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VB dir=in}
T {VB} -75 16 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=B0 dir=in}
T {B0} -75 36 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=B1 dir=in}
T {B1} -75 56 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=B2 dir=in}
T {B2} -75 76 0 0 0.2 0.2 {}
L 7 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=B3 dir=in}
T {B3} -75 96 0 0 0.2 0.2 {}
L 7 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=B4 dir=in}
T {B4} -75 116 0 0 0.2 0.2 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VDD dir=inout}
T {VDD} 75 36 0 1 0.2 0.2 {}
L 7 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=VSS dir=inout}
T {VSS} 75 56 0 1 0.2 0.2 {}
T {@symname} -60 170 0 0 0.3 0.3 {}
T {@name} -60 -45 0 0 0.2 0.2 {}
T {pll_vco_bank.sym    switched MIM bank and MOS varactor array} -60 210 0 0 0.1 0.1 {hide=instance}
