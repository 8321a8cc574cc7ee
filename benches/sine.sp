MORET sine at -6 dBFS, 1024 cycles after 64 to settle, design code
.include modulator_bench.spice
* code 12 lies nearest design in the typical block run, as dc_transfer prints at tt
.param tone_fs=0.5 tone_hz=250k code=12

* integrators and virtual grounds start at vcm, so the first cycles are in the linear range
.ic v(xdut.x1p)=0.9 v(xdut.x1n)=0.9 v(xdut.x2p)=0.9 v(xdut.x2n)=0.9
+ v(xdut.vg1p)=0.9 v(xdut.vg1n)=0.9 v(xdut.vg2p)=0.9 v(xdut.vg2n)=0.9

.save v(dout)
* klu is about a fifth faster here; the largest step is 1/32 of a period
.option klu acct bypass=1
.tran 0.1n 17u 0 0.5n

* quit, or batch mode runs the .tran line a second time after the control block
.control
run
rusage all
wrdata sine_dout.txt v(dout)
quit
.endc
