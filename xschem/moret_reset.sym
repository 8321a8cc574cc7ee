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
L 4 -80 190 80 190 {}
L 4 -80 -10 -80 190 {}
L 4 80 -10 80 190 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
L 7 -100 10 -80 10 {}
T {vdd} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
L 7 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vrefp dir=in}
L 7 -100 50 -80 50 {}
T {vrefp} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vcm dir=in}
L 7 -100 70 -80 70 {}
T {vcm} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=clk dir=in}
L 7 -100 90 -80 90 {}
T {clk} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=cms1 dir=in}
L 7 -100 110 -80 110 {}
T {cms1} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=cms2 dir=in}
L 7 -100 130 -80 130 {}
T {cms2} -75 124 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=x1p dir=inout}
L 7 100 10 80 10 {}
T {x1p} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=x1n dir=inout}
L 7 100 30 80 30 {}
T {x1n} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=vg1p dir=inout}
L 7 100 50 80 50 {}
T {vg1p} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=vg1n dir=inout}
L 7 100 70 80 70 {}
T {vg1n} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=x2p dir=inout}
L 7 100 90 80 90 {}
T {x2p} 75 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=x2n dir=inout}
L 7 100 110 80 110 {}
T {x2n} 75 104 0 1 0.2 0.2 {}
B 5 97.5 127.5 102.5 132.5 {name=vg2p dir=inout}
L 7 100 130 80 130 {}
T {vg2p} 75 124 0 1 0.2 0.2 {}
B 5 97.5 147.5 102.5 152.5 {name=vg2n dir=inout}
L 7 100 150 80 150 {}
T {vg2n} 75 144 0 1 0.2 0.2 {}
B 5 97.5 167.5 102.5 172.5 {name=rel dir=inout}
L 7 100 170 80 170 {}
T {rel} 75 164 0 1 0.2 0.2 {}
T {@symname} -60 200 0 0 0.25 0.25 {}
T {@name} -60 -30 0 0 0.25 0.25 {}
