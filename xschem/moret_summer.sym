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
L 4 -80 230 80 230 {}
L 4 -80 -10 -80 230 {}
L 4 80 -10 80 230 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
L 7 -100 10 -80 10 {}
T {vdd} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
L 7 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=x2p dir=in}
L 7 -100 50 -80 50 {}
T {x2p} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=x2n dir=in}
L 7 -100 70 -80 70 {}
T {x2n} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=dp dir=in}
L 7 -100 90 -80 90 {}
T {dp} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=dn dir=in}
L 7 -100 110 -80 110 {}
T {dn} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=testp dir=in}
L 7 -100 130 -80 130 {}
T {testp} -75 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=testn dir=in}
L 7 -100 150 -80 150 {}
T {testn} -75 144 0 0 0.2 0.2 {}
B 5 -102.5 167.5 -97.5 172.5 {name=test_en dir=in}
L 7 -100 170 -80 170 {}
T {test_en} -75 164 0 0 0.2 0.2 {}
B 5 -102.5 187.5 -97.5 192.5 {name=vcm dir=in}
L 7 -100 190 -80 190 {}
T {vcm} -75 184 0 0 0.2 0.2 {}
B 5 -102.5 207.5 -97.5 212.5 {name=vrefp dir=in}
L 7 -100 210 -80 210 {}
T {vrefp} -75 204 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=sump dir=out}
L 7 100 10 80 10 {}
T {sump} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=sumn dir=out}
L 7 100 30 80 30 {}
T {sumn} 75 24 0 1 0.2 0.2 {}
T {@symname} -60 240 0 0 0.25 0.25 {}
T {@name} -60 -30 0 0 0.25 0.25 {}
