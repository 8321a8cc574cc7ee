quantizer: decision time at 1 mV, power, sr latch hold
.param tper=15.625n
.param tclk=1n
.param vdiff=1m
.csparam tper={tper}
.csparam tclk={tclk}
.csparam supply={vdd}

vdd vdd 0 {vdd}
vddq vddq 0 {vdd}

* clock, 50 ohm source
* tanh edges of 100 ps (10 to 90 %) in place of pulse sources, whose breakpoints at this period stop the run with a timestep too small
bclk clk_src 0 v = {vdd/2} * (1 + tanh(55 * sin(2 * pi * (time - {tclk}) / {tper})))
rclk clk_src clk 50
xclock vdd 0 clk clkr clks moret_clock

* input flips sign while the strongarm is in reset, 12 ns after each clk edge
binp inp_src 0 v = 0.9 + {vdiff/2} * tanh(110 * sin(pi * (time - {tclk} - 12n) / {tper}))
binn inn_src 0 v = 0.9 - {vdiff/2} * tanh(110 * sin(pi * (time - {tclk} - 12n) / {tper}))
rinp inp_src inp 8.2k
rinn inn_src inn 8.2k
cinp inp 0 30f
cinn inn 0 30f

xquant vddq 0 inp inn clks clkr q qb r rb dout moret_quantizer

* next stage: the dac predrivers, the dout pin and the wiring between them
xdac vdd 0 vrefp vrefn r rb q qb mainp mainn dirp dirn moret_dac
vrefp vrefp_src 0 1.4
vrefn vrefn_src 0 0.4
rrefp vrefp_src vrefp 10
rrefn vrefn_src vrefn 10
rmp mainp 0 15k
rmn mainn 0 15k
rdp dirp 0 72k
rdn dirn 0 72k
cdout dout 0 20f
cclkr clkr 0 20f
cclks clks 0 20f
cq q 0 20f
cqb qb 0 20f
cr r 0 20f
crb rb 0 20f

.control
save clk clks q qb inp_src inn_src i(vddq)
tran 5p 160n 0 5p

let half = supply / 2
let first = 3
let cycles = 6
let decision = vector(cycles)
let held = 1
let correct = 1
let k = 0
while k lt cycles
  let t0 = tclk + (first + k) * tper - 0.5n
  let t1 = t0 + tper
  meas tran ts when v(clks)=half rise=1 from=$&t0 to=$&t1
  let tnext = ts + tper
  meas tran tq when v(q)=half cross=1 from=$&ts to=$&tnext
  let decision[k] = tq - ts

  let tafter = tq + 1n
  let tbefore = tnext - 0.1n
  meas tran qafter find v(q) at=$&tafter
  meas tran qbefore find v(q) at=$&tbefore
  meas tran qbafter find v(qb) at=$&tafter
  meas tran vinsample find v(inp_src) at=$&ts
  meas tran vinsamplen find v(inn_src) at=$&ts
  if abs(qafter - qbefore) gt 0.1 * supply
    let held = 0
  end
  if abs(qafter - qbafter) lt 0.8 * supply
    let held = 0
  end
  let qhigh = qafter gt half
  let positive = vinsample gt vinsamplen
  if qhigh ne positive
    let correct = 0
  end
  let k = k + 1
end

let tp0 = tclk + first * tper
let tp1 = tp0 + cycles * tper
meas tran iavg avg i(vddq) from=$&tp0 to=$&tp1

let decision_ns = 1e9 * vecmax(decision)
let decision_mean_ns = 1e9 * mean(decision)
let power_mw = -1000 * iavg * supply
let sr_hold = held
let decisions_correct = correct
print decision_ns decision_mean_ns power_mw sr_hold decisions_correct
.endc
.end
