* moret_front: first integrator, its trim banks and the feedback DAC
* vg and the OTA inputs (g), and the OTA's common-mode sense and CMFB input, are separate pins
* joined one level up, so that the loop benches can break either loop with a probe.

.subckt moret_front vdd vss vinp vinn vrefp vrefn vcm ib t0 t1 t2 t3 t4 dm dmb dd ddb
+ x1p x1n mainp mainn dirp dirn vgp vgn gp gn cms cmi

xota vdd vss gp gn x1p x1n vcm ib cms cmi moret_ota

* input and feedback resistors, 30 kohm, one width in both integrators
xrinp vinp vgp vss sky130_fd_pr__res_high_po w=1 l=91.2
xrinn vinn vgn vss sky130_fd_pr__res_high_po w=1 l=91.2
xrdp mainn vgp vss sky130_fd_pr__res_high_po w=1 l=91.2
xrdn mainp vgn vss sky130_fd_pr__res_high_po w=1 l=91.2

* fixed part of C1, 32 units (mult scales the mismatch draw); bottom plate on the OTA output
xcfixp vgp x1n sky130_fd_pr__cap_mim_m3_1 w=5.69 l=5.69 mult=32 m=32
xcfixn vgn x1p sky130_fd_pr__cap_mim_m3_1 w=5.69 l=5.69 mult=32 m=32

xbankp x1n vgp vcm t0 t1 t2 t3 t4 vdd vss moret_capbank
xbankn x1p vgn vcm t0 t1 t2 t3 t4 vdd vss moret_capbank

xdac vdd vss vrefp vrefn dm dmb dd ddb mainp mainn dirp dirn moret_dac

* estimated wire loads
cwvgp vgp vss 20f
cwvgn vgn vss 20f
cwx1p x1p vss 50f
cwx1n x1n vss 50f
cwmp mainp vss 40f
cwmn mainn vss 40f
cwdp dirp vss 20f
cwdn dirn vss 20f
.ends
