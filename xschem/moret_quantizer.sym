v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vdd dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vss dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=inp dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=inn dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=clks dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=clkr dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=q dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=qb dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=r dir=out}
B 5 97.5 7.5 102.5 12.5 {name=rb dir=out}
B 5 97.5 27.5 102.5 32.5 {name=dout dir=out}
L 4 -100 -50 -80 -50 {}
T {vdd} -75 -57 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {vss} -75 -37 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {inp} -75 -17 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {inn} -75 3 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {clks} -75 23 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {clkr} -75 43 0 0 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {q} 75 -57 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {qb} 75 -37 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {r} 75 -17 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {rb} 75 3 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {dout} 75 23 0 1 0.2 0.2 {}
T {@symname} -80 -100 0 0 0.3 0.3 {}
T {@name} -80 75 0 0 0.3 0.3 {}
