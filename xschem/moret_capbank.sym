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
L 4 -80 170 80 170 {}
L 4 -80 -10 -80 170 {}
L 4 80 -10 80 170 {}
B 5 -102.5 7.5 -97.5 12.5 {name=out dir=inout}
L 7 -100 10 -80 10 {}
T {out} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vg dir=inout}
L 7 -100 30 -80 30 {}
T {vg} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vcm dir=inout}
L 7 -100 50 -80 50 {}
T {vcm} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=t0 dir=in}
L 7 -100 70 -80 70 {}
T {t0} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=t1 dir=in}
L 7 -100 90 -80 90 {}
T {t1} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=t2 dir=in}
L 7 -100 110 -80 110 {}
T {t2} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=t3 dir=in}
L 7 -100 130 -80 130 {}
T {t3} -75 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=t4 dir=in}
L 7 -100 150 -80 150 {}
T {t4} -75 144 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=vdd dir=inout}
L 7 100 10 80 10 {}
T {vdd} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=vss dir=inout}
L 7 100 30 80 30 {}
T {vss} 75 24 0 1 0.2 0.2 {}
T {@symname} -60 180 0 0 0.25 0.25 {}
T {@name} -60 -30 0 0 0.25 0.25 {}
