v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -10 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 20 0 0 {name=p3 lab=vrefp}
C {devices/iopin.sym} -200 50 0 0 {name=p4 lab=vrefn}
C {devices/ipin.sym} -200 80 0 0 {name=p5 lab=dm}
C {devices/ipin.sym} -200 110 0 0 {name=p6 lab=dmb}
C {devices/ipin.sym} -200 140 0 0 {name=p7 lab=dd}
C {devices/ipin.sym} -200 170 0 0 {name=p8 lab=ddb}
C {devices/opin.sym} -60 200 0 0 {name=p9 lab=mainp}
C {devices/opin.sym} -60 230 0 0 {name=p10 lab=mainn}
C {devices/opin.sym} -60 260 0 0 {name=p11 lab=dirp}
C {devices/opin.sym} -60 290 0 0 {name=p12 lab=dirn}
T {main driver, mainp} 120 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPm1p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=map}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {light load on the flip-flop} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 0 0 0 {name=MNm1p L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l5 sig_type=std_logic lab=map}
C {devices/lab_pin.sym} 520 0 0 0 {name=l6 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 560 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=MPm2p L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 0 0 0 {name=l10 sig_type=std_logic lab=map}
C {devices/lab_pin.sym} 900 30 0 1 {name=l11 sig_type=std_logic lab=mbp}
C {devices/lab_pin.sym} 900 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {fan-out of 4} 920 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 0 0 0 {name=MNm2p L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l13 sig_type=std_logic lab=mbp}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l14 sig_type=std_logic lab=map}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MPgpp L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l18 sig_type=std_logic lab=mbp}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l19 sig_type=std_logic lab=gpp}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {strong pull-up turns the pfet off first} 1600 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MNgpp L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l21 sig_type=std_logic lab=gpp}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l22 sig_type=std_logic lab=mbp}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPgnp L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l26 sig_type=std_logic lab=mbp}
C {devices/lab_pin.sym} 220 230 0 1 {name=l27 sig_type=std_logic lab=gnp}
C {devices/lab_pin.sym} 220 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {strong pull-down turns the nfet off first} 240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 200 0 0 {name=MNgnp L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 170 0 1 {name=l29 sig_type=std_logic lab=gnp}
C {devices/lab_pin.sym} 520 200 0 0 {name=l30 sig_type=std_logic lab=mbp}
C {devices/lab_pin.sym} 560 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 200 0 0 {name=MPoutmainp L=0.15 W=100 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 170 0 1 {name=l33 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 860 200 0 0 {name=l34 sig_type=std_logic lab=gpp}
C {devices/lab_pin.sym} 900 230 0 1 {name=l35 sig_type=std_logic lab=mainp}
C {devices/lab_pin.sym} 900 200 0 1 {name=l36 sig_type=std_logic lab=vrefp}
T {50 ohm, 0.3 % of the 15 kohm load, body at vrefp} 920 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 200 0 0 {name=MNoutmainp L=0.15 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 170 0 1 {name=l37 sig_type=std_logic lab=mainp}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l38 sig_type=std_logic lab=gnp}
C {devices/lab_pin.sym} 1240 230 0 1 {name=l39 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1240 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {30 ohm from vrefn} 1260 245 0 0 0.2 0.2 {}
T {main driver, mainn} 120 470 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 560 0 0 {name=MPm1n L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 530 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 560 0 0 {name=l42 sig_type=std_logic lab=dmb}
C {devices/lab_pin.sym} 220 590 0 1 {name=l43 sig_type=std_logic lab=man}
C {devices/lab_pin.sym} 220 560 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {as mainp} 240 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 560 0 0 {name=MNm1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 530 0 1 {name=l45 sig_type=std_logic lab=man}
C {devices/lab_pin.sym} 520 560 0 0 {name=l46 sig_type=std_logic lab=dmb}
C {devices/lab_pin.sym} 560 590 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 560 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 560 0 0 {name=MPm2n L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 530 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 560 0 0 {name=l50 sig_type=std_logic lab=man}
C {devices/lab_pin.sym} 900 590 0 1 {name=l51 sig_type=std_logic lab=mbn}
C {devices/lab_pin.sym} 900 560 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {as mainp} 920 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 560 0 0 {name=MNm2n L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 530 0 1 {name=l53 sig_type=std_logic lab=mbn}
C {devices/lab_pin.sym} 1200 560 0 0 {name=l54 sig_type=std_logic lab=man}
C {devices/lab_pin.sym} 1240 590 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 560 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 560 0 0 {name=MPgpn L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 530 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 560 0 0 {name=l58 sig_type=std_logic lab=mbn}
C {devices/lab_pin.sym} 1580 590 0 1 {name=l59 sig_type=std_logic lab=gpn}
C {devices/lab_pin.sym} 1580 560 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {as mainp} 1600 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 560 0 0 {name=MNgpn L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 530 0 1 {name=l61 sig_type=std_logic lab=gpn}
C {devices/lab_pin.sym} 1880 560 0 0 {name=l62 sig_type=std_logic lab=mbn}
C {devices/lab_pin.sym} 1920 590 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 560 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 760 0 0 {name=MPgnn L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 730 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 760 0 0 {name=l66 sig_type=std_logic lab=mbn}
C {devices/lab_pin.sym} 220 790 0 1 {name=l67 sig_type=std_logic lab=gnn}
C {devices/lab_pin.sym} 220 760 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {as mainp} 240 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 760 0 0 {name=MNgnn L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 730 0 1 {name=l69 sig_type=std_logic lab=gnn}
C {devices/lab_pin.sym} 520 760 0 0 {name=l70 sig_type=std_logic lab=mbn}
C {devices/lab_pin.sym} 560 790 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 760 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 760 0 0 {name=MPoutmainn L=0.15 W=100 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 730 0 1 {name=l73 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 860 760 0 0 {name=l74 sig_type=std_logic lab=gpn}
C {devices/lab_pin.sym} 900 790 0 1 {name=l75 sig_type=std_logic lab=mainn}
C {devices/lab_pin.sym} 900 760 0 1 {name=l76 sig_type=std_logic lab=vrefp}
T {as mainp} 920 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 760 0 0 {name=MNoutmainn L=0.15 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 730 0 1 {name=l77 sig_type=std_logic lab=mainn}
C {devices/lab_pin.sym} 1200 760 0 0 {name=l78 sig_type=std_logic lab=gnn}
C {devices/lab_pin.sym} 1240 790 0 1 {name=l79 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1240 760 0 1 {name=l80 sig_type=std_logic lab=vss}
T {as mainp} 1260 805 0 0 0.2 0.2 {}
T {direct driver} 120 1030 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1120 0 0 {name=MPd1p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1090 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1120 0 0 {name=l82 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l83 sig_type=std_logic lab=dgp}
C {devices/lab_pin.sym} 220 1120 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {28 um of gate, edges within 0.2 ns} 240 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1120 0 0 {name=MNd1p L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 1090 0 1 {name=l85 sig_type=std_logic lab=dgp}
C {devices/lab_pin.sym} 520 1120 0 0 {name=l86 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 560 1150 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 1120 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 1120 0 0 {name=MPoutdirp L=0.15 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 1090 0 1 {name=l89 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 860 1120 0 0 {name=l90 sig_type=std_logic lab=dgp}
C {devices/lab_pin.sym} 900 1150 0 1 {name=l91 sig_type=std_logic lab=dirp}
C {devices/lab_pin.sym} 900 1120 0 1 {name=l92 sig_type=std_logic lab=vrefp}
T {250 ohm, 0.3 % of 72 kohm, body at vrefp} 920 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1120 0 0 {name=MNoutdirp L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 1090 0 1 {name=l93 sig_type=std_logic lab=dirp}
C {devices/lab_pin.sym} 1200 1120 0 0 {name=l94 sig_type=std_logic lab=dgp}
C {devices/lab_pin.sym} 1240 1150 0 1 {name=l95 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1240 1120 0 1 {name=l96 sig_type=std_logic lab=vss}
T {130 ohm from vrefn} 1260 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1120 0 0 {name=MPd1n L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 1090 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 1120 0 0 {name=l98 sig_type=std_logic lab=ddb}
C {devices/lab_pin.sym} 1580 1150 0 1 {name=l99 sig_type=std_logic lab=dgn}
C {devices/lab_pin.sym} 1580 1120 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {as dirp} 1600 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1120 0 0 {name=MNd1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 1090 0 1 {name=l101 sig_type=std_logic lab=dgn}
C {devices/lab_pin.sym} 1880 1120 0 0 {name=l102 sig_type=std_logic lab=ddb}
C {devices/lab_pin.sym} 1920 1150 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 1120 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1320 0 0 {name=MPoutdirn L=0.15 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1290 0 1 {name=l105 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 180 1320 0 0 {name=l106 sig_type=std_logic lab=dgn}
C {devices/lab_pin.sym} 220 1350 0 1 {name=l107 sig_type=std_logic lab=dirn}
C {devices/lab_pin.sym} 220 1320 0 1 {name=l108 sig_type=std_logic lab=vrefp}
T {as dirp} 240 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1320 0 0 {name=MNoutdirn L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 1290 0 1 {name=l109 sig_type=std_logic lab=dirn}
C {devices/lab_pin.sym} 520 1320 0 0 {name=l110 sig_type=std_logic lab=dgn}
C {devices/lab_pin.sym} 560 1350 0 1 {name=l111 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 560 1320 0 1 {name=l112 sig_type=std_logic lab=vss}
T {as dirp} 580 1365 0 0 0.2 0.2 {}
