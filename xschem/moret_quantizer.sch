v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -10 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 20 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 50 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -200 80 0 0 {name=p5 lab=clks}
C {devices/ipin.sym} -200 110 0 0 {name=p6 lab=clkr}
C {devices/opin.sym} -60 140 0 0 {name=p7 lab=q}
C {devices/opin.sym} -60 170 0 0 {name=p8 lab=qb}
C {devices/opin.sym} -60 200 0 0 {name=p9 lab=r}
C {devices/opin.sym} -60 230 0 0 {name=p10 lab=rb}
C {devices/opin.sym} -60 260 0 0 {name=p11 lab=dout}
T {strongarm} 120 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mtail L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=clks}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {0.8 ns decision at 1 mV, ss_cold} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 0 0 0 {name=Min1 L=0.3 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l5 sig_type=std_logic lab=nset}
C {devices/lab_pin.sym} 520 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 560 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 560 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {lvt for overdrive at ss_cold, area for offset} 580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 0 0 0 {name=Min2 L=0.3 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l9 sig_type=std_logic lab=nclr}
C {devices/lab_pin.sym} 860 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 900 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 900 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {matches Min1} 920 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 0 0 0 {name=MNl1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l13 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l14 sig_type=std_logic lab=clrb}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l15 sig_type=std_logic lab=nset}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {regeneration, light load on setb} 1260 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MNl2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l17 sig_type=std_logic lab=clrb}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l18 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l19 sig_type=std_logic lab=nclr}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matches MNl1} 1600 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MPl1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l22 sig_type=std_logic lab=clrb}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l23 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {restores the losing side} 1940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPl2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l26 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 220 230 0 1 {name=l27 sig_type=std_logic lab=clrb}
C {devices/lab_pin.sym} 220 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {matches MPl1} 240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 200 0 0 {name=MPr1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 170 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 200 0 0 {name=l30 sig_type=std_logic lab=clks}
C {devices/lab_pin.sym} 560 230 0 1 {name=l31 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 560 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {reset within half a period} 580 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 200 0 0 {name=MPr2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 170 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 200 0 0 {name=l34 sig_type=std_logic lab=clks}
C {devices/lab_pin.sym} 900 230 0 1 {name=l35 sig_type=std_logic lab=clrb}
C {devices/lab_pin.sym} 900 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {matches MPr1} 920 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 200 0 0 {name=MPr3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 170 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l38 sig_type=std_logic lab=clks}
C {devices/lab_pin.sym} 1240 230 0 1 {name=l39 sig_type=std_logic lab=nset}
C {devices/lab_pin.sym} 1240 200 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {clears nset, no memory} 1260 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=MPr4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l42 sig_type=std_logic lab=clks}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l43 sig_type=std_logic lab=nclr}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {matches MPr3} 1600 245 0 0 0.2 0.2 {}
T {sr latch} 120 470 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 560 0 0 {name=MPb1s L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 530 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 560 0 0 {name=l46 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 220 590 0 1 {name=l47 sig_type=std_logic lab=sets}
C {devices/lab_pin.sym} 220 560 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {same load on setb in every state} 240 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 560 0 0 {name=MNb1s L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 530 0 1 {name=l49 sig_type=std_logic lab=sets}
C {devices/lab_pin.sym} 520 560 0 0 {name=l50 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 560 590 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 560 0 1 {name=l52 sig_type=std_logic lab=vss}
T {small gate} 580 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 560 0 0 {name=MPb2s L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 530 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 560 0 0 {name=l54 sig_type=std_logic lab=sets}
C {devices/lab_pin.sym} 900 590 0 1 {name=l55 sig_type=std_logic lab=sbuf}
C {devices/lab_pin.sym} 900 560 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {drives the nand input} 920 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 560 0 0 {name=MNb2s L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 530 0 1 {name=l57 sig_type=std_logic lab=sbuf}
C {devices/lab_pin.sym} 1200 560 0 0 {name=l58 sig_type=std_logic lab=sets}
C {devices/lab_pin.sym} 1240 590 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 560 0 1 {name=l60 sig_type=std_logic lab=vss}
T {fan-out 2} 1260 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 560 0 0 {name=MPb1r L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 530 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 560 0 0 {name=l62 sig_type=std_logic lab=clrb}
C {devices/lab_pin.sym} 1580 590 0 1 {name=l63 sig_type=std_logic lab=clrs}
C {devices/lab_pin.sym} 1580 560 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {as b1s} 1600 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 560 0 0 {name=MNb1r L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 530 0 1 {name=l65 sig_type=std_logic lab=clrs}
C {devices/lab_pin.sym} 1880 560 0 0 {name=l66 sig_type=std_logic lab=clrb}
C {devices/lab_pin.sym} 1920 590 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 560 0 1 {name=l68 sig_type=std_logic lab=vss}
T {as b1s} 1940 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 760 0 0 {name=MPb2r L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 730 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 760 0 0 {name=l70 sig_type=std_logic lab=clrs}
C {devices/lab_pin.sym} 220 790 0 1 {name=l71 sig_type=std_logic lab=rbuf}
C {devices/lab_pin.sym} 220 760 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {as b2s} 240 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 760 0 0 {name=MNb2r L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 730 0 1 {name=l73 sig_type=std_logic lab=rbuf}
C {devices/lab_pin.sym} 520 760 0 0 {name=l74 sig_type=std_logic lab=clrs}
C {devices/lab_pin.sym} 560 790 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 760 0 1 {name=l76 sig_type=std_logic lab=vss}
T {as b2s} 580 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 760 0 0 {name=MPnqa L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 730 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 760 0 0 {name=l78 sig_type=std_logic lab=sbuf}
C {devices/lab_pin.sym} 900 790 0 1 {name=l79 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 900 760 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {drives q wire, dac and flip-flop} 920 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 760 0 0 {name=MPnqb L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 730 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 760 0 0 {name=l82 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1240 790 0 1 {name=l83 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1240 760 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {keeps q during reset} 1260 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 760 0 0 {name=MNnqa L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 730 0 1 {name=l85 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1540 760 0 0 {name=l86 sig_type=std_logic lab=sbuf}
C {devices/lab_pin.sym} 1580 790 0 1 {name=l87 sig_type=std_logic lab=nqx}
C {devices/lab_pin.sym} 1580 760 0 1 {name=l88 sig_type=std_logic lab=vss}
T {stack of two} 1600 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 760 0 0 {name=MNnqb L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 730 0 1 {name=l89 sig_type=std_logic lab=nqx}
C {devices/lab_pin.sym} 1880 760 0 0 {name=l90 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1920 790 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 760 0 1 {name=l92 sig_type=std_logic lab=vss}
T {stack of two} 1940 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=MPnqba L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 930 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 960 0 0 {name=l94 sig_type=std_logic lab=rbuf}
C {devices/lab_pin.sym} 220 990 0 1 {name=l95 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 220 960 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {as nq} 240 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 960 0 0 {name=MPnqbb L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 930 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 960 0 0 {name=l98 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 560 990 0 1 {name=l99 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 560 960 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {as nq} 580 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 960 0 0 {name=MNnqba L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 930 0 1 {name=l101 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 860 960 0 0 {name=l102 sig_type=std_logic lab=rbuf}
C {devices/lab_pin.sym} 900 990 0 1 {name=l103 sig_type=std_logic lab=nqbx}
C {devices/lab_pin.sym} 900 960 0 1 {name=l104 sig_type=std_logic lab=vss}
T {as nq} 920 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 960 0 0 {name=MNnqbb L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 930 0 1 {name=l105 sig_type=std_logic lab=nqbx}
C {devices/lab_pin.sym} 1200 960 0 0 {name=l106 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1240 990 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 960 0 1 {name=l108 sig_type=std_logic lab=vss}
T {as nq} 1260 1005 0 0 0.2 0.2 {}
T {retiming clock} 120 1230 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1320 0 0 {name=MPck1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1290 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1320 0 0 {name=l110 sig_type=std_logic lab=clkr}
C {devices/lab_pin.sym} 220 1350 0 1 {name=l111 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 220 1320 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {eight pass gates of load} 240 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1320 0 0 {name=MNck1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 1290 0 1 {name=l113 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 520 1320 0 0 {name=l114 sig_type=std_logic lab=clkr}
C {devices/lab_pin.sym} 560 1350 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 1320 0 1 {name=l116 sig_type=std_logic lab=vss}
T {small load on clkr} 580 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1320 0 0 {name=MPck2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 1290 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1320 0 0 {name=l118 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 900 1350 0 1 {name=l119 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 900 1320 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {complement for the pass gates} 920 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1320 0 0 {name=MNck2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 1290 0 1 {name=l121 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1200 1320 0 0 {name=l122 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1240 1350 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 1320 0 1 {name=l124 sig_type=std_logic lab=vss}
T {as ck1} 1260 1365 0 0 0.2 0.2 {}
T {retiming flip-flop, q to r} 120 1590 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1680 0 0 {name=MNtma L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1650 0 1 {name=l125 sig_type=std_logic lab=m1a}
C {devices/lab_pin.sym} 180 1680 0 0 {name=l126 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 220 1710 0 1 {name=l127 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 220 1680 0 1 {name=l128 sig_type=std_logic lab=vss}
T {master input, light load on q} 240 1725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 1680 0 0 {name=MPtma L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 1650 0 1 {name=l129 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 520 1680 0 0 {name=l130 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 560 1710 0 1 {name=l131 sig_type=std_logic lab=m1a}
C {devices/lab_pin.sym} 560 1680 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {passes a full high} 580 1725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1680 0 0 {name=MPma L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 1650 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1680 0 0 {name=l134 sig_type=std_logic lab=m1a}
C {devices/lab_pin.sym} 900 1710 0 1 {name=l135 sig_type=std_logic lab=m2a}
C {devices/lab_pin.sym} 900 1680 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {drives the slave gate} 920 1725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1680 0 0 {name=MNma L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 1650 0 1 {name=l137 sig_type=std_logic lab=m2a}
C {devices/lab_pin.sym} 1200 1680 0 0 {name=l138 sig_type=std_logic lab=m1a}
C {devices/lab_pin.sym} 1240 1710 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 1680 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1680 0 0 {name=MPmfa L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 1650 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 1680 0 0 {name=l142 sig_type=std_logic lab=m2a}
C {devices/lab_pin.sym} 1580 1710 0 1 {name=l143 sig_type=std_logic lab=mfa}
C {devices/lab_pin.sym} 1580 1680 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {keeper, minimum} 1600 1725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1680 0 0 {name=MNmfa L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 1650 0 1 {name=l145 sig_type=std_logic lab=mfa}
C {devices/lab_pin.sym} 1880 1680 0 0 {name=l146 sig_type=std_logic lab=m2a}
C {devices/lab_pin.sym} 1920 1710 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 1680 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1880 0 0 {name=MNtmfa L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1850 0 1 {name=l149 sig_type=std_logic lab=m1a}
C {devices/lab_pin.sym} 180 1880 0 0 {name=l150 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 220 1910 0 1 {name=l151 sig_type=std_logic lab=mfa}
C {devices/lab_pin.sym} 220 1880 0 1 {name=l152 sig_type=std_logic lab=vss}
T {opens the keeper while transparent} 240 1925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 1880 0 0 {name=MPtmfa L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 1850 0 1 {name=l153 sig_type=std_logic lab=mfa}
C {devices/lab_pin.sym} 520 1880 0 0 {name=l154 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 560 1910 0 1 {name=l155 sig_type=std_logic lab=m1a}
C {devices/lab_pin.sym} 560 1880 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 1880 0 0 {name=MNtsa L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 1850 0 1 {name=l157 sig_type=std_logic lab=s1a}
C {devices/lab_pin.sym} 860 1880 0 0 {name=l158 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 900 1910 0 1 {name=l159 sig_type=std_logic lab=m2a}
C {devices/lab_pin.sym} 900 1880 0 1 {name=l160 sig_type=std_logic lab=vss}
T {slave input} 920 1925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1880 0 0 {name=MPtsa L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 1850 0 1 {name=l161 sig_type=std_logic lab=m2a}
C {devices/lab_pin.sym} 1200 1880 0 0 {name=l162 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1240 1910 0 1 {name=l163 sig_type=std_logic lab=s1a}
C {devices/lab_pin.sym} 1240 1880 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1880 0 0 {name=MPsa L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 1850 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 1880 0 0 {name=l166 sig_type=std_logic lab=s1a}
C {devices/lab_pin.sym} 1580 1910 0 1 {name=l167 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 1580 1880 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {drives the wire and the main predriver} 1600 1925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1880 0 0 {name=MNsa L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 1850 0 1 {name=l169 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 1880 1880 0 0 {name=l170 sig_type=std_logic lab=s1a}
C {devices/lab_pin.sym} 1920 1910 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 1880 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 2080 0 0 {name=MPsfa L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2050 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 2080 0 0 {name=l174 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 220 2110 0 1 {name=l175 sig_type=std_logic lab=sfa}
C {devices/lab_pin.sym} 220 2080 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {keeper, minimum} 240 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 2080 0 0 {name=MNsfa L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 2050 0 1 {name=l177 sig_type=std_logic lab=sfa}
C {devices/lab_pin.sym} 520 2080 0 0 {name=l178 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 560 2110 0 1 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 2080 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 2080 0 0 {name=MNtsfa L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 2050 0 1 {name=l181 sig_type=std_logic lab=s1a}
C {devices/lab_pin.sym} 860 2080 0 0 {name=l182 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 900 2110 0 1 {name=l183 sig_type=std_logic lab=sfa}
C {devices/lab_pin.sym} 900 2080 0 1 {name=l184 sig_type=std_logic lab=vss}
T {opens the keeper while transparent} 920 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 2080 0 0 {name=MPtsfa L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 2050 0 1 {name=l185 sig_type=std_logic lab=sfa}
C {devices/lab_pin.sym} 1200 2080 0 0 {name=l186 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1240 2110 0 1 {name=l187 sig_type=std_logic lab=s1a}
C {devices/lab_pin.sym} 1240 2080 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {retiming flip-flop, qb to rb} 120 2350 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2440 0 0 {name=MNtmb L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2410 0 1 {name=l189 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 180 2440 0 0 {name=l190 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 220 2470 0 1 {name=l191 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 220 2440 0 1 {name=l192 sig_type=std_logic lab=vss}
T {as flip-flop a} 240 2485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 2440 0 0 {name=MPtmb L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 2410 0 1 {name=l193 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 520 2440 0 0 {name=l194 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 560 2470 0 1 {name=l195 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 560 2440 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 2440 0 0 {name=MPmb L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 2410 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 2440 0 0 {name=l198 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 900 2470 0 1 {name=l199 sig_type=std_logic lab=m2b}
C {devices/lab_pin.sym} 900 2440 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2440 0 0 {name=MNmb L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 2410 0 1 {name=l201 sig_type=std_logic lab=m2b}
C {devices/lab_pin.sym} 1200 2440 0 0 {name=l202 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 1240 2470 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 2440 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2440 0 0 {name=MPmfb L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 2410 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 2440 0 0 {name=l206 sig_type=std_logic lab=m2b}
C {devices/lab_pin.sym} 1580 2470 0 1 {name=l207 sig_type=std_logic lab=mfb}
C {devices/lab_pin.sym} 1580 2440 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2440 0 0 {name=MNmfb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 2410 0 1 {name=l209 sig_type=std_logic lab=mfb}
C {devices/lab_pin.sym} 1880 2440 0 0 {name=l210 sig_type=std_logic lab=m2b}
C {devices/lab_pin.sym} 1920 2470 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 2440 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2640 0 0 {name=MNtmfb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2610 0 1 {name=l213 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 180 2640 0 0 {name=l214 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 220 2670 0 1 {name=l215 sig_type=std_logic lab=mfb}
C {devices/lab_pin.sym} 220 2640 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 540 2640 0 0 {name=MPtmfb L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 2610 0 1 {name=l217 sig_type=std_logic lab=mfb}
C {devices/lab_pin.sym} 520 2640 0 0 {name=l218 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 560 2670 0 1 {name=l219 sig_type=std_logic lab=m1b}
C {devices/lab_pin.sym} 560 2640 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 2640 0 0 {name=MNtsb L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 2610 0 1 {name=l221 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 860 2640 0 0 {name=l222 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 900 2670 0 1 {name=l223 sig_type=std_logic lab=m2b}
C {devices/lab_pin.sym} 900 2640 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1220 2640 0 0 {name=MPtsb L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 2610 0 1 {name=l225 sig_type=std_logic lab=m2b}
C {devices/lab_pin.sym} 1200 2640 0 0 {name=l226 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1240 2670 0 1 {name=l227 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 1240 2640 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2640 0 0 {name=MPsb L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 2610 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 2640 0 0 {name=l230 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 1580 2670 0 1 {name=l231 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1580 2640 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2640 0 0 {name=MNsb L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 2610 0 1 {name=l233 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1880 2640 0 0 {name=l234 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 1920 2670 0 1 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 2640 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 2840 0 0 {name=MPsfb L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2810 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 2840 0 0 {name=l238 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 220 2870 0 1 {name=l239 sig_type=std_logic lab=sfb}
C {devices/lab_pin.sym} 220 2840 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 2840 0 0 {name=MNsfb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 2810 0 1 {name=l241 sig_type=std_logic lab=sfb}
C {devices/lab_pin.sym} 520 2840 0 0 {name=l242 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 560 2870 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 2840 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 2840 0 0 {name=MNtsfb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 2810 0 1 {name=l245 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 860 2840 0 0 {name=l246 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 900 2870 0 1 {name=l247 sig_type=std_logic lab=sfb}
C {devices/lab_pin.sym} 900 2840 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1220 2840 0 0 {name=MPtsfb L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 2810 0 1 {name=l249 sig_type=std_logic lab=sfb}
C {devices/lab_pin.sym} 1200 2840 0 0 {name=l250 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1240 2870 0 1 {name=l251 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 1240 2840 0 1 {name=l252 sig_type=std_logic lab=vdd}
T {output buffer} 120 3110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3200 0 0 {name=MPo1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 3170 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 3200 0 0 {name=l254 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 220 3230 0 1 {name=l255 sig_type=std_logic lab=doutb}
C {devices/lab_pin.sym} 220 3200 0 1 {name=l256 sig_type=std_logic lab=vdd}
T {small load on r} 240 3245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 3200 0 0 {name=MNo1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 3170 0 1 {name=l257 sig_type=std_logic lab=doutb}
C {devices/lab_pin.sym} 520 3200 0 0 {name=l258 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 560 3230 0 1 {name=l259 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 3200 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 3200 0 0 {name=MPo2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 3170 0 1 {name=l261 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 3200 0 0 {name=l262 sig_type=std_logic lab=doutb}
C {devices/lab_pin.sym} 900 3230 0 1 {name=l263 sig_type=std_logic lab=dout}
C {devices/lab_pin.sym} 900 3200 0 1 {name=l264 sig_type=std_logic lab=vdd}
T {drives the dout pin} 920 3245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 3200 0 0 {name=MNo2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 3170 0 1 {name=l265 sig_type=std_logic lab=dout}
C {devices/lab_pin.sym} 1200 3200 0 0 {name=l266 sig_type=std_logic lab=doutb}
C {devices/lab_pin.sym} 1240 3230 0 1 {name=l267 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 3200 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3200 0 0 {name=MPod L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 3170 0 1 {name=l269 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 3200 0 0 {name=l270 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1580 3230 0 1 {name=l271 sig_type=std_logic lab=rbload}
C {devices/lab_pin.sym} 1580 3200 0 1 {name=l272 sig_type=std_logic lab=vdd}
T {same load on rb as o1 on r} 1600 3245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3200 0 0 {name=MNod L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 3170 0 1 {name=l273 sig_type=std_logic lab=rbload}
C {devices/lab_pin.sym} 1880 3200 0 0 {name=l274 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1920 3230 0 1 {name=l275 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 3200 0 1 {name=l276 sig_type=std_logic lab=vss}
