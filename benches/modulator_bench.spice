* whole-modulator fixture: sources with their bench impedances around one moret

.include ../spice/moret.spice

.param code=16 vin_fs=0 tone_fs=0 tone_hz=250k test_en=0 test_fs=0 test_hz=1.5e6
.param period=15.625n supply_start=1 ramp=1n

* supply: constant, or a ramp from supply_start*vdd for the start-up bench
vvdd vdd 0 pwl(0 {vdd*supply_start} {ramp} {vdd})
vvrefp vrefp_source 0 1.4
rrefp vrefp_source vrefp 10
vvrefn vrefn_source 0 0.4
rrefn vrefn_source vrefn 10
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 10
iibias vdd ibias 20u

* clk rises at T/2 + kT, so dout is read at (k + 1)T. a pulse source, because its breakpoints make the
* solver resolve every edge; with a tanh source the latches were resolved on steps of up to 0.4 ns
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_source clk 50

* full scale is 1 V differential
vinp inp_source 0 dc {0.9+vin_fs/2} sin({0.9+vin_fs/2} {tone_fs/2} {tone_hz})
rinp inp_source inp 50
vinn inn_source 0 dc {0.9-vin_fs/2} sin({0.9-vin_fs/2} {-tone_fs/2} {tone_hz})
rinn inn_source inn 50

vtesten test_en_source 0 {vdd*test_en}
rtesten test_en_source test_en 1k
vtestp testp_source 0 dc 0.9 sin(0.9 {test_fs/2} {test_hz})
rtestp testp_source testp 50
vtestn testn_source 0 dc 0.9 sin(0.9 {-test_fs/2} {test_hz})
rtestn testn_source testn 50

.include trim_sources.spice
rtrim0 t0 trim0 1k
rtrim1 t1 trim1 1k
rtrim2 t2 trim2 1k
rtrim3 t3 trim3 1k
rtrim4 t4 trim4 1k

xdut vdd 0 inp inn vrefp vrefn vcm ibias clk trim0 trim1 trim2 trim3 trim4 test_en testp testn dout moret

* the start-up reset's latch: released where the supply starts up, held where it ramps from zero
.ic v(xdut.released)={vdd*supply_start}
.save v(xdut.released)
.meas tran reset_rel_t0_v find v(xdut.released) at=0

* next logic input and its wire
cdout dout 0 50f
