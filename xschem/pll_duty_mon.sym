v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 7 -100 -80 -80 -80 {}
L 7 -100 -50 -80 -50 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 10 -80 10 {}
L 7 -100 40 -80 40 {}
L 7 -100 70 -80 70 {}
L 7 80 0 100 0 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CLKP dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=CLKN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=CLK dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=IB dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=DUTY_HI dir=out}
T {VDD} -75 -86 0 0 0.2 0.2 {}
T {VSS} -75 -56 0 0 0.2 0.2 {}
T {CLKP} -75 -26 0 0 0.2 0.2 {}
T {CLKN} -75 4 0 0 0.2 0.2 {}
T {CLK} -75 34 0 0 0.2 0.2 {}
T {IB} -75 64 0 0 0.2 0.2 {}
T {DUTY_HI} 75 -6 0 1 0.2 0.2 {}
T {@symname} -50 -10 0 0 0.3 0.3 {}
T {@name} -50 -120 0 0 0.2 0.2 {}
