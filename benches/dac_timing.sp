dac_timing: clock, quantizer and DAC with resistor loads
.param ota_excess_ns=1.3
.param tper=15.625n
.param tclk=1n
.csparam ota_excess_ns={ota_excess_ns}
.csparam tper={tper}
.csparam tclk={tclk}
.csparam supply={vdd}

vdd vdd 0 {vdd}

* clock, 50 ohm source
* tanh edges of 100 ps (10 to 90 %) in place of pulse sources, whose breakpoints at this period stop the run with a timestep too small
bclk clk_src 0 v = {vdd/2} * (1 + tanh(55 * sin(2 * pi * (time - {tclk}) / {tper})))
rclk clk_src clk 50

* quantizer input flips sign every period, away from the sampling edge
binp inp_src 0 v = 0.9 + 0.01 * tanh(110 * sin(pi * (time - {tclk} - {tper/2}) / {tper}))
binn inn_src 0 v = 0.9 - 0.01 * tanh(110 * sin(pi * (time - {tclk} - {tper/2}) / {tper}))
rinp inp_src inp 8.2k
rinn inn_src inn 8.2k
cinp inp 0 30f
cinn inn 0 30f

* references and virtual grounds
vrefp vrefp_src 0 1.4
vrefn vrefn_src 0 0.4
vcm vcm_src 0 0.9
rrefp vrefp_src vrefp 10
rrefn vrefn_src vrefn 10
rvcm vcm_src vcm 10

xclock vdd 0 clk clkr clks moret_clock
xquant vdd 0 inp inn clks clkr q qb r rb dout moret_quantizer
xdac vdd 0 vrefp vrefn r rb q qb mainp mainn dirp dirn moret_dac
cdout dout 0 20f

* estimated wiring between the blocks
cclkr clkr 0 20f
cclks clks 0 20f
cq q 0 20f
cqb qb 0 20f
cr r 0 20f
crb rb 0 20f

* main loads R_d1 and R_d2, direct load R_b
xrd1p mainp vcm 0 sky130_fd_pr__res_high_po w=1 l=91.2
xrd2p mainp vcm 0 sky130_fd_pr__res_high_po w=1 l=91.2
xrd1n mainn vcm 0 sky130_fd_pr__res_high_po w=1 l=91.2
xrd2n mainn vcm 0 sky130_fd_pr__res_high_po w=1 l=91.2
xrbp dirp vcm 0 sky130_fd_pr__res_high_po w=1 l=220.5
xrbn dirn vcm 0 sky130_fd_pr__res_high_po w=1 l=220.5
cmainp mainp 0 50f
cmainn mainn 0 50f
cdirp dirp 0 30f
cdirn dirn 0 30f

.control
save clk clks r rb q qb mainp mainn vrefp vrefn i(vdd)
tran 5p 140n 0 5p

let main = v(mainp) - v(mainn)
let half = supply / 2
let first = 3
let edges = 4
let settle = vector(edges)
let delay = vector(edges)
let dirsign = vector(edges)
let cq = vector(edges)
let dclks = vector(edges)
let level = vector(4)
let droop_p = 0
let droop_n = 0
let ref_glitch = 0
let vrefp_dev = 1000 * abs(v(vrefp) - 1.4)
let vrefn_dev = 1000 * abs(v(vrefn) - 0.4)

let k = 0
while k lt edges
  let t0 = tclk + (first + k) * tper - 0.5n
  let t1 = t0 + tper
  meas tran tc when v(clk)=half rise=1 from=$&t0 to=$&t1
  let tend = tc + tper
  meas tran vstart find main at=$&tc
  meas tran vend find main at=$&tend
  let mid = (vstart + vend) / 2
  let err = abs(main - vend) / abs(vend - vstart)
  meas tran tsettle when err=0.01 cross=last from=$&tc to=$&tend
  meas tran tmid when main=$&mid cross=1 from=$&tc to=$&tend
  meas tran tr when v(r)=half cross=1 from=$&tc to=$&tend
  meas tran trb when v(rb)=half cross=1 from=$&tc to=$&tend
  meas tran ts when v(clks)=half rise=1 from=$&tc to=$&tend
  let settle[k] = tsettle - tc
  let delay[k] = tmid - tc
  let cq[k] = (tr + trb) / 2 - tc
  let dclks[k] = ts - tc
  let dirsign[k] = vend gt vstart

  meas tran glitch_p max vrefp_dev from=$&tc to=$&tend
  meas tran glitch_n max vrefn_dev from=$&tc to=$&tend
  if glitch_p gt ref_glitch
    let ref_glitch = glitch_p
  end
  if glitch_n gt ref_glitch
    let ref_glitch = glitch_n
  end

  let tlate = tend - 0.2n
  meas tran vp find v(mainp) at=$&tlate
  meas tran vn find v(mainn) at=$&tlate
  meas tran vrp find v(vrefp) at=$&tlate
  meas tran vrn find v(vrefn) at=$&tlate
  if vend gt vstart
    let level[0] = vp
    let level[3] = vn
  else
    let level[1] = vp
    let level[2] = vn
  end
  if 1000 * (1.4 - vrp) gt droop_p
    let droop_p = 1000 * (1.4 - vrp)
  end
  if 1000 * (vrn - 0.4) gt droop_n
    let droop_n = 1000 * (vrn - 0.4)
  end
  let k = k + 1
end

let tp0 = tclk + first * tper
let tp1 = tp0 + edges * tper
meas tran iavg avg i(vdd) from=$&tp0 to=$&tp1

let rise_delay = 0
let fall_delay = 0
let k = 0
while k lt edges
  if dirsign[k] gt 0.5
    let rise_delay = rise_delay + delay[k] / (edges / 2)
  else
    let fall_delay = fall_delay + delay[k] / (edges / 2)
  end
  let k = k + 1
end

let settle_ns = 1e9 * vecmax(settle)
let t_cq_ns = 1e9 * mean(cq)
let t_dac_ns = 1e9 * mean(delay) - t_cq_ns
let d_ns = 1e9 * mean(dclks)
let delay_error_ns = d_ns - t_cq_ns - t_dac_ns - ota_excess_ns
let edge_mismatch_ps = 1e12 * (rise_delay - fall_delay)
let toggles = 1
let k = 1
while k lt edges
  if dirsign[k] eq dirsign[k - 1]
    let toggles = 0
  end
  let k = k + 1
end
let main_p_high = level[0]
let main_p_low = level[1]
let main_n_high = level[2]
let main_n_low = level[3]
let droop_p_mv = droop_p
let droop_n_mv = droop_n
let ref_glitch_mv = ref_glitch
let power_mw = -1000 * iavg * supply
print settle_ns t_cq_ns t_dac_ns d_ns delay_error_ns edge_mismatch_ps toggles
print main_p_high main_p_low main_n_high main_n_low droop_p_mv droop_n_mv ref_glitch_mv power_mw
.endc
.end
