ota_noise: input-referred noise density of moret_ota

* keep the sparse solver: with klu, .noise gives wrong densities
.options sparse

vdd vdd 0 {vdd}
vss vss 0 0
vcmsrc vcmsrc 0 0.9
rvcm vcmsrc vcm 10
ibias 0 ibias 20u
rbias ibias 0 10meg
xbias vdd vss ibias ib1 ib2 moret_bias
xib2 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0

xdut vdd vss inp inn outp outn vcm ib1 cms cms moret_ota

xr2p outp vcm vss sky130_fd_pr__res_high_po W=1 L=38.92 mult=1 m=1
xr2n outn vcm vss sky130_fd_pr__res_high_po W=1 L=38.92 mult=1 m=1
cwoutp outp 0 50f
cwoutn outn 0 50f

* open loop above 1 hz; 10 ohm sources add 0.6 nv/rthz in all
vid sid 0 dc 0 ac 1
eip sp vcm sid 0 0.5
ein sn vcm sid 0 -0.5
rsp sp ap 10
rsn sn an 10
eservo servo 0 outn outp 1
lservo servo servof 1e6
cservo servof 0 1
eap inp ap servof 0 0.5
ean inn an servof 0 -0.5

.control
op
noise v(outp, outn) vid lin 1 1e5 1e5
let noise_100k_nv = 1e9*inoise_spectrum
print noise_100k_nv
noise v(outp, outn) vid lin 1 1e6 1e6
let noise_1m_nv = 1e9*inoise_spectrum
print noise_1m_nv
.endc

.end
