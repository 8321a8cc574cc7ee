MORET test tone at the summing node, 1024 cycles after 64 to settle, design code
.include modulator_bench.spice
* code 12 lies nearest design in the typical block run; the tone sits on bin 25 of 1024, which no
* small fraction of fs divides, at the normalised amplitude 1 (1 V differential)
.param code=12 test_en=1 test_fs=1 test_hz=1.5625e6

.ic v(xdut.x1p)=0.9 v(xdut.x1n)=0.9 v(xdut.x2p)=0.9 v(xdut.x2n)=0.9
+ v(xdut.vg1p)=0.9 v(xdut.vg1n)=0.9 v(xdut.vg2p)=0.9 v(xdut.vg2n)=0.9

.save v(dout)
.option klu acct bypass=1
.tran 0.1n 17u 0 0.5n

* quit, or batch mode runs the .tran line a second time after the control block
.control
run
rusage all
wrdata testtone_dout.txt v(dout)
quit
.endc
