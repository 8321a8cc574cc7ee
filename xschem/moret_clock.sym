v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vdd dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vss dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=clk dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=clkr dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=clks dir=out}
L 4 -100 -20 -80 -20 {}
T {vdd} -75 -27 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {vss} -75 -7 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {clk} -75 13 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {clkr} 75 -27 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {clks} 75 -7 0 1 0.2 0.2 {}
T {@symname} -80 -70 0 0 0.3 0.3 {}
T {@name} -80 45 0 0 0.3 0.3 {}
