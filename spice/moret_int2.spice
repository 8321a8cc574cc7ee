* moret_int2: second integrator and its trim banks
* vg, g, cms and cmi are brought out as in moret_front.

.subckt moret_int2 vdd vss x1p x1n mainp mainn vcm ib t0 t1 t2 t3 t4 x2p x2n vgp vgn gp gn cms cmi

xota vdd vss gp gn x2p x2n vcm ib cms cmi moret_ota

* k2 = 0.4 from x1, k3 = 2.5 k1 from the main DAC
xr2p x1p vgp vss sky130_fd_pr__res_high_po w=1 l=38.92
xr2n x1n vgn vss sky130_fd_pr__res_high_po w=1 l=38.92
xrdp mainn vgp vss sky130_fd_pr__res_high_po w=1 l=91.2
xrdn mainp vgn vss sky130_fd_pr__res_high_po w=1 l=91.2

xcfixp vgp x2n sky130_fd_pr__cap_mim_m3_1 w=5.69 l=5.69 mult=32 m=32
xcfixn vgn x2p sky130_fd_pr__cap_mim_m3_1 w=5.69 l=5.69 mult=32 m=32

xbankp x2n vgp vcm t0 t1 t2 t3 t4 vdd vss moret_capbank
xbankn x2p vgn vcm t0 t1 t2 t3 t4 vdd vss moret_capbank

* estimated wire loads
cwvgp vgp vss 20f
cwvgn vgn vss 20f
cwx2p x2p vss 80f
cwx2n x2n vss 80f
.ends
