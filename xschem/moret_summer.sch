v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 -220 0 0 {name=p3 lab=x2p}
C {devices/ipin.sym} -700 -180 0 0 {name=p4 lab=x2n}
C {devices/ipin.sym} -700 -140 0 0 {name=p5 lab=dp}
C {devices/ipin.sym} -700 -100 0 0 {name=p6 lab=dn}
C {devices/ipin.sym} -700 -60 0 0 {name=p7 lab=testp}
C {devices/ipin.sym} -700 -20 0 0 {name=p8 lab=testn}
C {devices/ipin.sym} -700 20 0 0 {name=p9 lab=test_en}
C {devices/ipin.sym} -700 60 0 0 {name=p10 lab=vcm}
C {devices/ipin.sym} -700 100 0 0 {name=p13 lab=vrefp}
C {devices/opin.sym} -700 140 0 0 {name=p11 lab=sump}
C {devices/opin.sym} -700 180 0 0 {name=p12 lab=sumn}
T {static enable, minimum inverter} -500 -420 0 0 0.25 0.25 {}
T {on vrefp, so enb holds the test gates off while vdd is down and the test pins are driven} -500 -395 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=MPE L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -270 0 1 {name=l13 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l14 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l15 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l16 sig_type=std_logic lab=vrefp}
C {sky130_fd_pr/nfet_01v8.sym} -400 -180 0 0 {name=MNE L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -210 0 1 {name=l17 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -380 -150 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -420 -180 0 0 {name=l19 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} -380 -180 0 1 {name=l20 sig_type=std_logic lab=vss}
T {lvt gates because standard ones barely conduct at 0.9 v at ss -40 c} -160 -170 0 0 0.25 0.25 {}
T {n 20/0.15 and p 30/0.35: test gates 368 ohm, vcm ties 725 ohm at worst (ss_cold, -40 c), at most 0.46 % of r_t} -160 -145 0 0 0.25 0.25 {}
T {p wells at vrefp: sources sit on vcm and the test pins, which stay driven while vdd is down} -160 -120 0 0 0.25 0.25 {}
T {r_a 10 kohm, r_b 72 kohm in 4 segments, r_t 144 kohm in 8 segments} 500 -170 0 0 0.25 0.25 {}
T {0.69 um wide and in 18 kohm segments to keep the summing node under 0.5 ns} 500 -145 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 0 0 0 {name=MNTp L=0.15 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l21 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} -80 30 0 1 {name=l22 sig_type=std_logic lab=testp}
C {devices/lab_pin.sym} -120 0 0 0 {name=l23 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} -80 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 50 0 0 0 {name=MPTp L=0.35 W=30 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 70 30 0 1 {name=l25 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 70 -30 0 1 {name=l26 sig_type=std_logic lab=testp}
C {devices/lab_pin.sym} 30 0 0 0 {name=l27 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 70 0 0 1 {name=l28 sig_type=std_logic lab=vrefp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MNCp L=0.15 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l29 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 220 30 0 1 {name=l30 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 180 0 0 0 {name=l31 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 220 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 0 0 0 {name=MPCp L=0.35 W=30 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 370 30 0 1 {name=l33 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 370 -30 0 1 {name=l34 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 330 0 0 0 {name=l35 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 370 0 0 1 {name=l36 sig_type=std_logic lab=vrefp}
C {sky130_fd_pr/res_high_po.sym} 550 0 0 0 {name=RAp W=0.69 L=20.12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 550 -30 0 0 {name=l37 sig_type=std_logic lab=x2p}
C {devices/lab_pin.sym} 550 30 0 0 {name=l38 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 530 0 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=RBp0 W=0.69 L=37.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l40 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 700 30 0 0 {name=l41 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RBp1 W=0.69 L=37.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l43 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 800 30 0 0 {name=l44 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RBp2 W=0.69 L=37.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l46 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 900 30 0 0 {name=l47 sig_type=std_logic lab=bp3}
C {devices/lab_pin.sym} 880 0 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RBp3 W=0.69 L=37.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l49 sig_type=std_logic lab=bp3}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l50 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 980 0 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=RTp0 W=0.69 L=37.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l52 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l53 sig_type=std_logic lab=rp1}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RTp1 W=0.69 L=37.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l55 sig_type=std_logic lab=rp1}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l56 sig_type=std_logic lab=rp2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=RTp2 W=0.69 L=37.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l58 sig_type=std_logic lab=rp2}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l59 sig_type=std_logic lab=rp3}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RTp3 W=0.69 L=37.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l61 sig_type=std_logic lab=rp3}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l62 sig_type=std_logic lab=rp4}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RTp4 W=0.69 L=37.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l64 sig_type=std_logic lab=rp4}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l65 sig_type=std_logic lab=rp5}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RTp5 W=0.69 L=37.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l67 sig_type=std_logic lab=rp5}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l68 sig_type=std_logic lab=rp6}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 0 0 0 {name=RTp6 W=0.69 L=37.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l70 sig_type=std_logic lab=rp6}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l71 sig_type=std_logic lab=rp7}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=RTp7 W=0.69 L=37.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l73 sig_type=std_logic lab=rp7}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l74 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 500 0 0 {name=MNTn L=0.15 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 470 0 1 {name=l76 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} -80 530 0 1 {name=l77 sig_type=std_logic lab=testn}
C {devices/lab_pin.sym} -120 500 0 0 {name=l78 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} -80 500 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 50 500 0 0 {name=MPTn L=0.35 W=30 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 70 530 0 1 {name=l80 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 70 470 0 1 {name=l81 sig_type=std_logic lab=testn}
C {devices/lab_pin.sym} 30 500 0 0 {name=l82 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 70 500 0 1 {name=l83 sig_type=std_logic lab=vrefp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=MNCn L=0.15 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 470 0 1 {name=l84 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 220 530 0 1 {name=l85 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 180 500 0 0 {name=l86 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 220 500 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 500 0 0 {name=MPCn L=0.35 W=30 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 370 530 0 1 {name=l88 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 370 470 0 1 {name=l89 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 330 500 0 0 {name=l90 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 370 500 0 1 {name=l91 sig_type=std_logic lab=vrefp}
C {sky130_fd_pr/res_high_po.sym} 550 500 0 0 {name=RAn W=0.69 L=20.12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 550 470 0 0 {name=l92 sig_type=std_logic lab=x2n}
C {devices/lab_pin.sym} 550 530 0 0 {name=l93 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 530 500 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 500 0 0 {name=RBn0 W=0.69 L=37.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 470 0 0 {name=l95 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 700 530 0 0 {name=l96 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 680 500 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 500 0 0 {name=RBn1 W=0.69 L=37.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 470 0 0 {name=l98 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 800 530 0 0 {name=l99 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 780 500 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 500 0 0 {name=RBn2 W=0.69 L=37.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 470 0 0 {name=l101 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 900 530 0 0 {name=l102 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 880 500 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 500 0 0 {name=RBn3 W=0.69 L=37.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l104 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l105 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 980 500 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 500 0 0 {name=RTn0 W=0.69 L=37.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l107 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1100 530 0 0 {name=l108 sig_type=std_logic lab=rn1}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=RTn1 W=0.69 L=37.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l110 sig_type=std_logic lab=rn1}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l111 sig_type=std_logic lab=rn2}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 500 0 0 {name=RTn2 W=0.69 L=37.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l113 sig_type=std_logic lab=rn2}
C {devices/lab_pin.sym} 1300 530 0 0 {name=l114 sig_type=std_logic lab=rn3}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 500 0 0 {name=RTn3 W=0.69 L=37.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 470 0 0 {name=l116 sig_type=std_logic lab=rn3}
C {devices/lab_pin.sym} 1400 530 0 0 {name=l117 sig_type=std_logic lab=rn4}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 500 0 0 {name=RTn4 W=0.69 L=37.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l119 sig_type=std_logic lab=rn4}
C {devices/lab_pin.sym} 1500 530 0 0 {name=l120 sig_type=std_logic lab=rn5}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 500 0 0 {name=RTn5 W=0.69 L=37.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l122 sig_type=std_logic lab=rn5}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l123 sig_type=std_logic lab=rn6}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 500 0 0 {name=RTn6 W=0.69 L=37.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 470 0 0 {name=l125 sig_type=std_logic lab=rn6}
C {devices/lab_pin.sym} 1700 530 0 0 {name=l126 sig_type=std_logic lab=rn7}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 500 0 0 {name=RTn7 W=0.69 L=37.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 470 0 0 {name=l128 sig_type=std_logic lab=rn7}
C {devices/lab_pin.sym} 1800 530 0 0 {name=l129 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l130 sig_type=std_logic lab=vss}
