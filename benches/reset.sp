reset: start-up after a 20 ns and a 500 ns ramp, timeout, released power and charge injection
.include ../build/xschem/moret_reset.spice
.param period=15.625n

* shared pins: vcm and the references are up from t = 0, as in the start-up bench
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 10
vvrefp vrefp_source 0 1.4
rrefp vrefp_source vrefp 10
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_source clk 50

* each common-mode sense follows the outputs up with the supply, falls, and settles 3 mV above vcm,
* through the sense network's 50 kohm
.subckt sense_source out ramp=20n settle=300n
vsense in 0 pwl(0 0.3 {ramp} {0.75*vdd} {ramp+50n} 0.1 {ramp+settle-100n} 0.85 {ramp+settle} 0.903)
rsense in out 50k
.ends

* start-up after each ramp
vfast vddf 0 pwl(0 0 20n {vdd})
xsf1 cmsf1 sense_source ramp=20n settle=300n
xsf2 cmsf2 sense_source ramp=20n settle=350n
xfast vddf 0 vrefp vcm clk cmsf1 cmsf2 xf1p xf1n vgf1p vgf1n xf2p xf2n vgf2p vgf2n relf moret_reset
vslow vdds 0 pwl(0 0 500n {vdd})
xss1 cmss1 sense_source ramp=500n settle=300n
xss2 cmss2 sense_source ramp=500n settle=350n
xslow vdds 0 vrefp vcm clk cmss1 cmss2 xs1p xs1n vgs1p vgs1n xs2p xs2n vgs2p vgs2n rels moret_reset

* a sense held 50 mv above vcm: only the timeout can release
vstuck vddt 0 pwl(0 0 20n {vdd})
vtsense tsense 0 0.95
rtsense tsense cmst 50k
xstuck vddt 0 vrefp vcm clk cmst cmst xt1p xt1n vgt1p vgt1n xt2p xt2n vgt2p vgt2n relt moret_reset

* integrator stand-ins for the held nodes: outputs through 1 kohm, 3 pf from each virtual ground to the far output
.subckt integrator_load vcm xp xn vgp vgn
rxp vcm xp 1k
rxn vcm xn 1k
xcp vgp xn sky130_fd_pr__cap_mim_m3_1 w=5.69 l=5.69 mult=44 m=44
xcn vgn xp sky130_fd_pr__cap_mim_m3_1 w=5.69 l=5.69 mult=44 m=44
.ends
xlf vcm xf1p xf1n vgf1p vgf1n integrator_load
xls vcm xs1p xs1n vgs1p vgs1n integrator_load
xlt vcm xt1p xt1n vgt1p vgt1n integrator_load


.control
save v(vddf) v(vdds) v(vddt) v(relf) v(rels) v(relt) v(xstuck.rst) v(vgf1p) v(vgf1n) v(vcm) i(vfast)
tran 0.1n 1.2u 0 1n
wrdata reset_tran.txt v(vddf) v(relf) v(vdds) v(rels) v(vddt) v(relt) v(xstuck.rst)
+ v(vgf1p) v(vgf1n) v(vcm)
meas tran released_i avg i(vfast) from=1.0u to=1.2u
meas tran released_vdd avg v(vddf) from=1.0u to=1.2u
let released_power_uw = -1e6*released_i*released_vdd
print released_power_uw
.endc
.end
