v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vdd dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vss dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vrefp dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vrefn dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=dm dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=dmb dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=dd dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=ddb dir=in}
B 5 97.5 -72.5 102.5 -67.5 {name=mainp dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=mainn dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=dirp dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=dirn dir=out}
L 4 -100 -70 -80 -70 {}
T {vdd} -75 -77 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
T {vss} -75 -57 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {vrefp} -75 -37 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {vrefn} -75 -17 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {dm} -75 3 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {dmb} -75 23 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {dd} -75 43 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {ddb} -75 63 0 0 0.2 0.2 {}
L 4 80 -70 100 -70 {}
T {mainp} 75 -77 0 1 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {mainn} 75 -57 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {dirp} 75 -37 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {dirn} 75 -17 0 1 0.2 0.2 {}
T {@symname} -80 -120 0 0 0.3 0.3 {}
T {@name} -80 95 0 0 0.3 0.3 {}
