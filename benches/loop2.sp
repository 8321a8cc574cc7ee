loop2: second integrator's differential and common-mode loop gain at codes 0 and 31
.include loop_chain.spice
.param code=0

vvdd vdd 0 {vdd}
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 10

xchain vdd vcm vg1p vg1n vg1p vg1n cms1 cms1 x1p x1n drvp drvn gp gn drvc cmi outp outn loop_chain
.nodeset v(xchain.q)=1.8 v(xchain.qb)=0

vip drvp gp dc 0 ac 0
iip 0 drvp dc 0 ac 0
vin drvn gn dc 0 ac 0
iin 0 drvn dc 0 ac 0
vcp drvc cmi dc 0 ac 0
icp 0 drvc dc 0 ac 0

.include loop_measure.spice
