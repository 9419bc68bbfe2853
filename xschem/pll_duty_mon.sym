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
B 5 -102.5 -2.5 -97.5 2.5 {name=CLKP dir=in}
T {CLKP} -75 -4 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=CLKN dir=in}
T {CLKN} -75 16 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CLK dir=in}
T {CLK} -75 36 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=IB dir=in}
T {IB} -75 56 0 0 0.2 0.2 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=DUTY_HI dir=out}
T {DUTY_HI} 75 36 0 1 0.2 0.2 {}
T {@symname} -60 110 0 0 0.3 0.3 {}
T {@name} -60 -45 0 0 0.2 0.2 {}
T {pll_duty_mon.sym    duty monitor, RC averages and clocked latch} -60 150 0 0 0.1 0.1 {hide=instance}
