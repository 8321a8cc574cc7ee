* loop-gain fixture: both integrators with their banks and the DAC, the summer and the quantizer.
* the DAC references sit at vcm, so the static DAC drives no current into the virtual grounds.

.include integrator_fixture.spice
.include ../spice/moret_front.spice
.include ../spice/moret_int2.spice
.include ../build/xschem/moret_ota.spice
.include ../build/xschem/moret_capbank.spice
.include ../build/xschem/moret_dac.spice
.include ../build/xschem/moret_bias.spice
.include ../build/xschem/moret_summer.spice
.include ../build/xschem/moret_clock.spice
.include ../build/xschem/moret_quantizer.spice
.include ../build/xschem/moret_reset.spice

.subckt loop_chain vdd vcm vg1p vg1n g1p g1n cms1 cmi1 x1p x1n vg2p vg2n g2p g2n cms2 cmi2 x2p x2n

iibias vdd ibias 20u
xbias vdd 0 ibias ib1 ib2 moret_bias

vrefp vrefp 0 0.9
vrefn vrefn 0 0.9
vdm dm 0 {vdd}
vdmb dmb 0 0
vclk clk 0 0

vinp inp_source 0 0.9
rinp inp_source inp 50
vinn inn_source 0 0.9
rinn inn_source inn 50

.include trim_sources.spice

xfront vdd 0 inp inn vrefp vrefn vcm ib1 t0 t1 t2 t3 t4 dm dmb dm dmb x1p x1n mainp mainn dirp dirn
+ vg1p vg1n g1p g1n cms1 cmi1 moret_front
xint2 vdd 0 x1p x1n mainp mainn vcm ib2 t0 t1 t2 t3 t4 x2p x2n vg2p vg2n g2p g2n cms2 cmi2 moret_int2
xsum vdd 0 x2p x2n dirn dirp vcm vcm 0 vcm vrefp sump sumn moret_summer
xclock vdd 0 clk clkr clks moret_clock
xquant vdd 0 sump sumn clks clkr q qb r rb dout moret_quantizer
cdout dout 0 50f

* the start-up reset, released, with the wire loads that moret gives it; its n-wells at the vrefp pin's level.
* 1 kohm from vdd outdrives the latch's held state, so the operating point has it released whatever path
* the solver takes, and carries no current once it is
vwell well 0 1.4
xreset vdd 0 well vcm clk cms1 cms2 x1p x1n vg1p vg1n x2p x2n vg2p vg2n rel moret_reset
rrel vdd rel 1k
cwrvg1p vg1p 0 3f
cwrvg1n vg1n 0 3f
cwrvg2p vg2p 0 3f
cwrvg2n vg2n 0 3f
cwrx1p x1p 0 5f
cwrx1n x1n 0 5f
cwrx2p x2p 0 5f
cwrx2n x2n 0 5f
cwrcms1 cms1 0 5f
cwrcms2 cms2 0 5f

xreturn1 vcm x1p x1n vg1p vg1n integrator_fixture
xreturn2 vcm x2p x2n vg2p vg2n integrator_fixture
.ends
