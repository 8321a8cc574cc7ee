v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 140 80 140 {}
L 4 -80 -10 -80 140 {}
L 4 80 -10 80 140 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
L 7 -100 10 -80 10 {}
T {vdd} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
L 7 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=inp dir=in}
L 7 -100 50 -80 50 {}
T {inp} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=inn dir=in}
L 7 -100 70 -80 70 {}
T {inn} -75 64 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=outp dir=out}
L 7 100 10 80 10 {}
T {outp} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=outn dir=out}
L 7 100 30 80 30 {}
T {outn} 75 24 0 1 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vcm dir=in}
L 7 -100 90 -80 90 {}
T {vcm} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=ib dir=in}
L 7 -100 110 -80 110 {}
T {ib} -75 104 0 0 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=cms dir=out}
L 7 100 50 80 50 {}
T {cms} 75 44 0 1 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=cmi dir=in}
L 7 -100 130 -80 130 {}
T {cmi} -75 124 0 0 0.2 0.2 {}
T {@symname} -60 150 0 0 0.25 0.25 {}
T {@name} -60 -30 0 0 0.25 0.25 {}
