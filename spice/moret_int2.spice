* moret_int2: second integrator and its trim banks
* vg, g, cms and cmi are brought out as in moret_front.

.subckt moret_int2 vdd vss x1p x1n mainp mainn vcm ib t0 t1 t2 t3 t4 x2p x2n vgp vgn gp gn cms cmi

xota vdd vss gp gn x2p x2n vcm ib cms cmi moret_ota

* k2 = 0.4 from x1 (13.0 kohm), k3 = 2.5 k1 from the main DAC (30 kohm), in the segments of moret_front
xr2p0 x1p r2p_1 vss sky130_fd_pr__res_high_po w=1.41 l=27.06
xr2p1 r2p_1 vgp vss sky130_fd_pr__res_high_po w=1.41 l=27.06
xr2n0 x1n r2n_1 vss sky130_fd_pr__res_high_po w=1.41 l=27.06
xr2n1 r2n_1 vgn vss sky130_fd_pr__res_high_po w=1.41 l=27.06
xrdp0 mainn rdp_1 vss sky130_fd_pr__res_high_po w=1.41 l=31.36
xrdp1 rdp_1 rdp_2 vss sky130_fd_pr__res_high_po w=1.41 l=31.36
xrdp2 rdp_2 rdp_3 vss sky130_fd_pr__res_high_po w=1.41 l=31.36
xrdp3 rdp_3 vgp vss sky130_fd_pr__res_high_po w=1.41 l=31.36
xrdn0 mainp rdn_1 vss sky130_fd_pr__res_high_po w=1.41 l=31.36
xrdn1 rdn_1 rdn_2 vss sky130_fd_pr__res_high_po w=1.41 l=31.36
xrdn2 rdn_2 rdn_3 vss sky130_fd_pr__res_high_po w=1.41 l=31.36
xrdn3 rdn_3 vgn vss sky130_fd_pr__res_high_po w=1.41 l=31.36

xcfixp vgp x2n sky130_fd_pr__cap_mim_m3_1 w=5.69 l=5.69 mult=28 m=28
xcfixn vgn x2p sky130_fd_pr__cap_mim_m3_1 w=5.69 l=5.69 mult=28 m=28

xbankp x2n vgp vcm t0 t1 t2 t3 t4 vdd vss moret_capbank
xbankn x2p vgn vcm t0 t1 t2 t3 t4 vdd vss moret_capbank

* estimated wire loads
cwvgp vgp vss 20f
cwvgn vgn vss 20f
* coupling across C2 as the drawn front's extraction has it across C1: 134 fF from each virtual ground to the
* far output, most of it the extractor's count of metal4 over the bottom plate inside each MIM unit, and about
* 45 fF from the switch nodes of the bits that are on at the nominal code
cwcp vgp x2n 180f
cwcn vgn x2p 180f
cwx2p x2p vss 80f
cwx2n x2n vss 80f
.ends
