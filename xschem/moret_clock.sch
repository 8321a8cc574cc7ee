v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 700 60 0 0 {name=p4 lab=clkr}
N -200 60 -40 60 {lab=clk}
T {input buffer and retiming clock} -60 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPi L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNi L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 150 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 120 0 1 {name=l4 sig_type=std_logic lab=vss}
N -20 0 -20 60 {lab=clk}
N -20 60 -20 120 {lab=clk}
N -40 60 -20 60 {lab=clk}
N 20 30 20 60 {lab=clkb}
N 20 60 20 90 {lab=clkb}
T {light load on the clk pin} 40 160 0 0 0.2 0.2 {}
N 20 60 200 60 {lab=clkb}
C {devices/lab_wire.sym} 200 60 0 0 {name=l5 sig_type=std_logic lab=clkb}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MPr L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 240 120 0 0 {name=MNr L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 0 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 150 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 120 0 1 {name=l9 sig_type=std_logic lab=vss}
N 220 0 220 60 {lab=clkb}
N 220 60 220 120 {lab=clkb}
N 200 60 220 60 {lab=clkb}
N 260 30 260 60 {lab=clkr}
N 260 60 260 90 {lab=clkr}
T {drives the clkr wire} 280 160 0 0 0.2 0.2 {}
N 260 60 700 60 {lab=clkr}
N 200 60 200 400 {lab=clkb}
N 200 400 -100 400 {lab=clkb}
N -100 400 -100 560 {lab=clkb}
N -100 560 -40 560 {lab=clkb}
T {sampling delay, gate part} -60 330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPg1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MNg1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 470 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 500 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 650 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 620 0 1 {name=l13 sig_type=std_logic lab=vss}
N -20 500 -20 560 {lab=clkb}
N -20 560 -20 620 {lab=clkb}
N -40 560 -20 560 {lab=clkb}
N 20 530 20 560 {lab=g1}
N 20 560 20 590 {lab=g1}
T {n1/p2 as in the retiming latch and dac driver} 40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 380 0 0 {name=MPc1 L=1 W=4.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 120 740 0 0 {name=MNc1 L=1 W=4.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 350 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 380 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 410 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 710 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 740 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 770 0 1 {name=l19 sig_type=std_logic lab=vss}
N 100 380 100 560 {lab=g1}
N 100 560 100 740 {lab=g1}
N 20 560 100 560 {lab=g1}
T {4.4/1 gate loads: the gate part, about 1.4 ns at tt, follows t_cq and t_dac} 160 800 0 0 0.2 0.2 {}
N 100 560 200 560 {lab=g1}
C {devices/lab_wire.sym} 200 560 0 0 {name=l20 sig_type=std_logic lab=g1}
C {sky130_fd_pr/pfet_01v8.sym} 240 500 0 0 {name=MPg2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 240 620 0 0 {name=MNg2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 470 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 500 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 650 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 620 0 1 {name=l24 sig_type=std_logic lab=vss}
N 220 500 220 560 {lab=g1}
N 220 560 220 620 {lab=g1}
N 200 560 220 560 {lab=g1}
N 260 530 260 560 {lab=g2}
N 260 560 260 590 {lab=g2}
T {as g1} 280 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 380 0 0 {name=MPc2 L=1 W=4.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 360 740 0 0 {name=MNc2 L=1 W=4.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 350 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 380 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 410 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 710 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 740 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 770 0 1 {name=l30 sig_type=std_logic lab=vss}
N 340 380 340 560 {lab=g2}
N 340 560 340 740 {lab=g2}
N 260 560 340 560 {lab=g2}
T {as MNc1 and MPc1} 400 800 0 0 0.2 0.2 {}
N 340 560 440 560 {lab=g2}
C {devices/lab_wire.sym} 440 560 0 0 {name=l31 sig_type=std_logic lab=g2}
C {sky130_fd_pr/pfet_01v8.sym} 480 500 0 0 {name=MPg3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 480 620 0 0 {name=MNg3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 470 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 500 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 650 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 620 0 1 {name=l35 sig_type=std_logic lab=vss}
N 460 500 460 560 {lab=g2}
N 460 560 460 620 {lab=g2}
N 440 560 460 560 {lab=g2}
N 500 530 500 560 {lab=g3}
N 500 560 500 590 {lab=g3}
T {as g1} 520 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 380 0 0 {name=MPc3 L=1 W=4.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 600 740 0 0 {name=MNc3 L=1 W=4.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 350 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 380 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 410 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 710 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 740 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 770 0 1 {name=l41 sig_type=std_logic lab=vss}
N 580 380 580 560 {lab=g3}
N 580 560 580 740 {lab=g3}
N 500 560 580 560 {lab=g3}
T {as MNc1 and MPc1} 640 800 0 0 0.2 0.2 {}
N 580 560 680 560 {lab=g3}
C {devices/lab_wire.sym} 680 560 0 0 {name=l42 sig_type=std_logic lab=g3}
C {sky130_fd_pr/pfet_01v8.sym} 720 500 0 0 {name=MPg4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 720 620 0 0 {name=MNg4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 470 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 500 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 650 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 620 0 1 {name=l46 sig_type=std_logic lab=vss}
N 700 500 700 560 {lab=g3}
N 700 560 700 620 {lab=g3}
N 680 560 700 560 {lab=g3}
N 740 530 740 560 {lab=g4}
N 740 560 740 590 {lab=g4}
T {as g1} 760 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 380 0 0 {name=MPc4 L=1 W=4.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 840 740 0 0 {name=MNc4 L=1 W=4.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 350 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 380 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 410 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 710 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 740 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 770 0 1 {name=l52 sig_type=std_logic lab=vss}
N 820 380 820 560 {lab=g4}
N 820 560 820 740 {lab=g4}
N 740 560 820 560 {lab=g4}
T {as MNc1 and MPc1} 880 800 0 0 0.2 0.2 {}
N 820 560 920 560 {lab=g4}
C {devices/lab_wire.sym} 920 560 0 0 {name=l53 sig_type=std_logic lab=g4}
C {sky130_fd_pr/pfet_01v8.sym} 960 500 0 0 {name=MPg5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 960 620 0 0 {name=MNg5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 470 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 500 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 650 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 620 0 1 {name=l57 sig_type=std_logic lab=vss}
N 940 500 940 560 {lab=g4}
N 940 560 940 620 {lab=g4}
N 920 560 940 560 {lab=g4}
N 980 530 980 560 {lab=g5}
N 980 560 980 590 {lab=g5}
T {as g1} 1000 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 380 0 0 {name=MPc5 L=1 W=4.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1080 740 0 0 {name=MNc5 L=1 W=4.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 350 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 380 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 410 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 710 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 740 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 770 0 1 {name=l63 sig_type=std_logic lab=vss}
N 1060 380 1060 560 {lab=g5}
N 1060 560 1060 740 {lab=g5}
N 980 560 1060 560 {lab=g5}
T {as MNc1 and MPc1} 1120 800 0 0 0.2 0.2 {}
N 1060 560 1160 560 {lab=g5}
C {devices/lab_wire.sym} 1160 560 0 0 {name=l64 sig_type=std_logic lab=g5}
T {sampling delay, rc part} 1140 330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MPa1 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1200 620 0 0 {name=MNa1 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l68 sig_type=std_logic lab=vss}
N 1180 500 1180 560 {lab=g5}
N 1180 560 1180 620 {lab=g5}
N 1160 560 1180 560 {lab=g5}
N 1220 530 1220 560 {lab=dr1}
N 1220 560 1220 590 {lab=dr1}
T {strong, so r1 and not the driver sets the edge} 1240 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 620 0 0 {name=R1 W=0.69 L=37.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 620 0 0 {name=l69 sig_type=std_logic lab=vss}
N 1220 560 1320 560 {lab=dr1}
N 1320 560 1320 590 {lab=dr1}
C {devices/lab_wire.sym} 1320 560 0 0 {name=l70 sig_type=std_logic lab=dr1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 740 0 0 {name=C1 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l71 sig_type=std_logic lab=vss}
N 1320 650 1320 680 {lab=rc1}
N 1320 680 1320 710 {lab=rc1}
N 1320 680 1400 680 {lab=rc1}
N 1400 680 1400 560 {lab=rc1}
C {devices/lab_wire.sym} 1400 560 0 0 {name=l72 sig_type=std_logic lab=rc1}
T {one summer segment into 2.2 um of mim: about 0.6 ns, follows r_a and the integrators rc} 1360 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 500 0 0 {name=MPb1 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1440 620 0 0 {name=MNb1 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 470 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 500 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 650 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 620 0 1 {name=l76 sig_type=std_logic lab=vss}
N 1420 500 1420 560 {lab=rc1}
N 1420 560 1420 620 {lab=rc1}
N 1400 560 1420 560 {lab=rc1}
N 1460 530 1460 560 {lab=dr2}
N 1460 560 1460 590 {lab=dr2}
T {drives r2, receives r1} 1480 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 620 0 0 {name=R2 W=0.69 L=37.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1540 620 0 0 {name=l77 sig_type=std_logic lab=vss}
N 1460 560 1560 560 {lab=dr2}
N 1560 560 1560 590 {lab=dr2}
C {devices/lab_wire.sym} 1560 560 0 0 {name=l78 sig_type=std_logic lab=dr2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 740 0 0 {name=C2 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 770 0 1 {name=l79 sig_type=std_logic lab=vss}
N 1560 650 1560 680 {lab=rc2}
N 1560 680 1560 710 {lab=rc2}
N 1560 680 1640 680 {lab=rc2}
N 1640 680 1640 560 {lab=rc2}
C {devices/lab_wire.sym} 1640 560 0 0 {name=l80 sig_type=std_logic lab=rc2}
T {as r1 and c1} 1600 820 0 0 0.2 0.2 {}
T {receiver and sampling clock driver} 1620 330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 500 0 0 {name=MPe L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1680 620 0 0 {name=MNe L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 500 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 650 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 620 0 1 {name=l84 sig_type=std_logic lab=vss}
N 1660 500 1660 560 {lab=rc2}
N 1660 560 1660 620 {lab=rc2}
N 1640 560 1660 560 {lab=rc2}
N 1700 530 1700 560 {lab=rcb}
N 1700 560 1700 590 {lab=rcb}
T {squares the rc edge} 1720 660 0 0 0.2 0.2 {}
N 1700 560 1880 560 {lab=rcb}
C {devices/lab_wire.sym} 1880 560 0 0 {name=l85 sig_type=std_logic lab=rcb}
C {sky130_fd_pr/pfet_01v8.sym} 1920 500 0 0 {name=MPs L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1920 620 0 0 {name=MNs L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 470 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 500 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 650 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 620 0 1 {name=l89 sig_type=std_logic lab=vss}
N 1900 500 1900 560 {lab=rcb}
N 1900 560 1900 620 {lab=rcb}
N 1880 560 1900 560 {lab=rcb}
N 1940 530 1940 560 {lab=clks}
N 1940 560 1940 590 {lab=clks}
T {drives the strongarm clock} 1960 660 0 0 0.2 0.2 {}
C {devices/opin.sym} 2120 560 0 0 {name=p5 lab=clks}
N 1940 560 2120 560 {lab=clks}
