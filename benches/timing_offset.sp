timing_offset: quantizer threshold on a slow input ramp, up and down
.param tper=15.625n
.param tclk=1n
.param vspan=20m
.param ramp_cycles=40
.param first=4
.csparam tper={tper}
.csparam tclk={tclk}
.csparam supply={vdd}
.csparam vspan={vspan}
.csparam ramp_cycles={ramp_cycles}
.csparam first={first}

vdd vdd 0 {vdd}

* clock, 50 ohm source
* tanh edges of 100 ps (10 to 90 %) in place of pulse sources, whose breakpoints at this period stop the run with a timestep too small
bclk clk_src 0 v = {vdd/2} * (1 + tanh(55 * sin(2 * pi * (time - {tclk}) / {tper})))
rclk clk_src clk 50
xclock vdd 0 clk clkr clks moret_clock

* triangle from -vspan up to +vspan and back, ramp_cycles periods each way
.param tstart={tclk + first * tper}
.param tramp={ramp_cycles * tper}
binp inp_src 0 v = 0.9 + 0.5 * {vspan} * (2 * (1 - abs((time - {tstart}) / {tramp} - 1)) - 1)
binn inn_src 0 v = 0.9 - 0.5 * {vspan} * (2 * (1 - abs((time - {tstart}) / {tramp} - 1)) - 1)
rinp inp_src inp 8.2k
rinn inn_src inn 8.2k
cinp inp 0 30f
cinn inn 0 30f

xquant vdd 0 inp inn clks clkr q qb r rb dout moret_quantizer
cq q 0 20f
cqb qb 0 20f
cdout dout 0 20f

.control
save clks q inp_src inn_src
let tstop = tclk + (first + 2 * ramp_cycles + 1) * tper
tran 10p $&tstop 0 10p

let half = supply / 2
let cycles = 2 * ramp_cycles
let up = 0
let down = 0
let found_up = 0
let found_down = 0
let k = 0
while k lt cycles
  let t0 = tclk + (first + k) * tper - 0.5n
  let t1 = t0 + tper
  meas tran ts when v(clks)=half rise=1 from=$&t0 to=$&t1
  let tread = ts + 5n
  meas tran qread find v(q) at=$&tread
  meas tran vip find v(inp_src) at=$&ts
  meas tran vin find v(inn_src) at=$&ts
  let vdiff = 1000 * (vip - vin)
  if k lt ramp_cycles
    if (found_up eq 0) and (qread gt half)
      let up = vdiff
      let found_up = 1
    end
  else
    if (found_down eq 0) and (qread lt half)
      let down = vdiff
      let found_down = 1
    end
  end
  let k = k + 1
end

let threshold_found = found_up and found_down
if threshold_found
  let offset_mv = (up + down) / 2
  let hysteresis_mv = up - down
  print offset_mv hysteresis_mv threshold_found
else
  print threshold_found
end
.endc
.end
