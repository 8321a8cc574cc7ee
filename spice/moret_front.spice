* moret_front: first integrator, its trim banks and the feedback DAC
* vg and the OTA inputs (g), and the OTA's common-mode sense and CMFB input, are separate pins
* joined one level up, so that the loop benches can break either loop with a probe.

.subckt moret_front vdd vss vinp vinn vrefp vrefn vcm ib t0 t1 t2 t3 t4 dm dmb dd ddb
+ x1p x1n mainp mainn dirp dirn vgp vgn gp gn cms cmi

xota vdd vss gp gn x1p x1n vcm ib cms cmi moret_ota

* input and feedback resistors, 30 kohm each as four 7.5 kohm segments, interdigitated in the layout;
* 1.41 um is a width that the kit's generator draws, and both integrators use it
xrinp0 vinp rinp_1 vss sky130_fd_pr__res_high_po w=1.41 l=31.36
xrinp1 rinp_1 rinp_2 vss sky130_fd_pr__res_high_po w=1.41 l=31.36
xrinp2 rinp_2 rinp_3 vss sky130_fd_pr__res_high_po w=1.41 l=31.36
xrinp3 rinp_3 vgp vss sky130_fd_pr__res_high_po w=1.41 l=31.36
xrinn0 vinn rinn_1 vss sky130_fd_pr__res_high_po w=1.41 l=31.36
xrinn1 rinn_1 rinn_2 vss sky130_fd_pr__res_high_po w=1.41 l=31.36
xrinn2 rinn_2 rinn_3 vss sky130_fd_pr__res_high_po w=1.41 l=31.36
xrinn3 rinn_3 vgn vss sky130_fd_pr__res_high_po w=1.41 l=31.36
xrdp0 mainn rdp_1 vss sky130_fd_pr__res_high_po w=1.41 l=31.36
xrdp1 rdp_1 rdp_2 vss sky130_fd_pr__res_high_po w=1.41 l=31.36
xrdp2 rdp_2 rdp_3 vss sky130_fd_pr__res_high_po w=1.41 l=31.36
xrdp3 rdp_3 vgp vss sky130_fd_pr__res_high_po w=1.41 l=31.36
xrdn0 mainp rdn_1 vss sky130_fd_pr__res_high_po w=1.41 l=31.36
xrdn1 rdn_1 rdn_2 vss sky130_fd_pr__res_high_po w=1.41 l=31.36
xrdn2 rdn_2 rdn_3 vss sky130_fd_pr__res_high_po w=1.41 l=31.36
xrdn3 rdn_3 vgn vss sky130_fd_pr__res_high_po w=1.41 l=31.36

* fixed part of C1, 28 units (mult scales the mismatch draw); bottom plate on the OTA output. 28, not the
* plan's 32, because the extraction adds about 2.6 units across C1 and the slow die at 27 C must still find
* its code above code 0
xcfixp vgp x1n sky130_fd_pr__cap_mim_m3_1 w=5.69 l=5.69 mult=28 m=28
xcfixn vgn x1p sky130_fd_pr__cap_mim_m3_1 w=5.69 l=5.69 mult=28 m=28

xbankp x1n vgp vcm t0 t1 t2 t3 t4 vdd vss moret_capbank
xbankn x1p vgn vcm t0 t1 t2 t3 t4 vdd vss moret_capbank

xdac vdd vss vrefp vrefn dm dmb dd ddb mainp mainn dirp dirn moret_dac

.ends
