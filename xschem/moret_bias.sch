v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=ib1}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=ib2}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=1 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {20 ua diode, 4 um fingers like the ota mirrors} 170 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {half of mn0, 10 ua into mp0} 170 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=MP0 L=4 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l9 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l10 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {10 ua diode, l=4 so the outputs barely move with their drain voltage} 870 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MP1 L=4 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 30 0 1 {name=l13 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l14 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {10 ua into the first ota} 870 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=MP2 L=4 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 230 0 1 {name=l17 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 680 200 0 0 {name=l18 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 720 170 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {10 ua into the second ota} 870 190 0 0 0.25 0.25 {}
