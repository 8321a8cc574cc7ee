ota_dc: open-loop gain, offset, output swing and supply current of moret_ota

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
vcmsrc vcmsrc 0 0.9
rvcm vcmsrc vcm 10
ibias 0 ibias 20u
rbias ibias 0 10meg
xbias vddb vss ibias ib1 ib2 moret_bias
vib1 ib1 ib1d 0
vib2 ib2 ib2d 0
xib2 ib2d ib2d vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0

xdut vdd vss inp inn outp outn vcm ib1d cms cms moret_ota

* first integrator's next stage, r_2 as drawn into a virtual ground at vcm
xr2p0 outp r2p vss sky130_fd_pr__res_high_po W=1.41 L=27.06 mult=1 m=1
xr2p1 r2p vcm vss sky130_fd_pr__res_high_po W=1.41 L=27.06 mult=1 m=1
xr2n0 outn r2n vss sky130_fd_pr__res_high_po W=1.41 L=27.06 mult=1 m=1
xr2n1 r2n vcm vss sky130_fd_pr__res_high_po W=1.41 L=27.06 mult=1 m=1
cwoutp outp 0 50f
cwoutn outn 0 50f

* inputs from 10 ohm around vcm; a servo far below 1 hz holds outp - outn at vset
vid sid 0 dc 0 ac 1
eip sp vcm sid 0 0.5
ein sn vcm sid 0 -0.5
rsp sp ap 10
rsn sn an 10
vset set 0 0
eservo servo set outn outp 1
lservo servo servof 1e6
cservo servof 0 1
eap inp ap servof 0 0.5
ean inn an servof 0 -0.5

.control
save v(outp) v(outn) v(inp) v(inn) v(vcm) v(vdd) i(vdd) i(vddb) i(vib1) i(vib2)
op
let offset_mv = 1000*(v(inp) - v(inn))
let out_cm_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
let power_mw = -1000*v(vdd)*i(vdd)
let bias_power_mw = -1000*v(vdd)*i(vddb)
let ib1_ua = 1e6*i(vib1)
let ib2_ua = 1e6*i(vib2)
print offset_mv out_cm_mv power_mw bias_power_mw ib1_ua ib2_ua
ac lin 1 10 10
let gain_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
print gain_db

* incremental gain with each output 0.4 v away from vcm
alter vset dc = -0.8
op
ac lin 1 10 10
let gain_low = db((v(outp) - v(outn))/(v(inp) - v(inn)))
alter vset dc = 0.8
op
ac lin 1 10 10
let gain_high = db((v(outp) - v(outn))/(v(inp) - v(inn)))
let gain_edge = ac2.gain_low
let swing_gain_db = gain_edge*(gain_edge le gain_high) + gain_high*(gain_high lt gain_edge)
let swing_drop_db = ac1.gain_db - swing_gain_db
print swing_gain_db swing_drop_db
.endc

.end
