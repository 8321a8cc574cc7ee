* clock, quantizer and the first integrator with its DAC, loaded by R_d1 into integrator 1, R_d2 into a
* virtual ground at vcm and R_b into the summer, at the code that dac_timing.py sets

.include integrator_fixture.spice
.param tper=15.625n
.param tclk=1n
.csparam tper={tper}
.csparam tclk={tclk}
.csparam supply={vdd}

vvdd vdd 0 {vdd}
iibias vdd ibias 20u
xbias vdd 0 ibias ib1 ib2 moret_bias

* clock, 50 ohm source
* tanh edges of 100 ps (10 to 90 %) in place of pulse sources, whose breakpoints at this period stop the run with a timestep too small
bclk clk_src 0 v = {vdd/2} * (1 + tanh(55 * sin(2 * pi * (time - {tclk}) / {tper})))
rclk clk_src clk 50

* quantizer input flips sign every period, away from the sampling edge
binp cmpp_src 0 v = 0.9 + 0.01 * tanh(110 * sin(pi * (time - {tclk} - {tper/2}) / {tper}))
binn cmpn_src 0 v = 0.9 - 0.01 * tanh(110 * sin(pi * (time - {tclk} - {tper/2}) / {tper}))
rcmpp cmpp_src cmpp 8.2k
rcmpn cmpn_src cmpn 8.2k
ccmpp cmpp 0 30f
ccmpn cmpn 0 30f

* references start at vcm, so the operating point has no DAC current into the open virtual grounds,
* and reach their levels 1 ns into the run, through the bench's 10 ohm sources
vrefp vrefp_src 0 pwl(0 0.9 1n 1.4)
vrefn vrefn_src 0 pwl(0 0.9 1n 0.4)
vvcm vcm_src 0 0.9
rrefp vrefp_src vrefp 10
rrefn vrefn_src vrefn 10
rvcm vcm_src vcm 10

vinp inp 0 0.9
vinn inn 0 0.9

.include trim_sources.spice

xclock vdd 0 clk clkr clks moret_clock
xquant vdd 0 cmpp cmpn clks clkr q qb r rb dout moret_quantizer
xfront vdd 0 inp inn vrefp vrefn vcm ib1 t0 t1 t2 t3 t4 r rb q qb x1p x1n mainp mainn dirp dirn
+ vg1p vg1n vg1p vg1n cms1 cms1 moret_front
xsum vdd 0 vcm vcm dirn dirp vcm vcm 0 vcm vrefp sump sumn moret_summer
xreturn1 vcm x1p x1n vg1p vg1n integrator_fixture

* R_d2 of the second integrator, as moret_int2 draws it
xrd2p0 mainn rd2p_1 0 sky130_fd_pr__res_high_po w=1.41 l=31.36
xrd2p1 rd2p_1 rd2p_2 0 sky130_fd_pr__res_high_po w=1.41 l=31.36
xrd2p2 rd2p_2 rd2p_3 0 sky130_fd_pr__res_high_po w=1.41 l=31.36
xrd2p3 rd2p_3 vcm 0 sky130_fd_pr__res_high_po w=1.41 l=31.36
xrd2n0 mainp rd2n_1 0 sky130_fd_pr__res_high_po w=1.41 l=31.36
xrd2n1 rd2n_1 rd2n_2 0 sky130_fd_pr__res_high_po w=1.41 l=31.36
xrd2n2 rd2n_2 rd2n_3 0 sky130_fd_pr__res_high_po w=1.41 l=31.36
xrd2n3 rd2n_3 vcm 0 sky130_fd_pr__res_high_po w=1.41 l=31.36
.nodeset v(q)=1.8 v(qb)=0

* comparator input and the dout pin's next stage
csump sump 0 30f
csumn sumn 0 30f
cdout dout 0 20f

* estimated wiring between the blocks, as in moret
cclkr clkr 0 20f
cclks clks 0 20f
cq q 0 10f
cqb qb 0 10f
cr r 0 15f
crb rb 0 15f

.control
save clk clks r rb q qb mainp mainn dirp dirn vrefp vrefn dout
tran 5p 140n 0 10p

let main = v(mainp) - v(mainn)
let direct = v(dirp) - v(dirn)
let half = supply / 2
let first = 3
let edges = 4
let settle = vector(edges)
let delay = vector(edges)
let dirsign = vector(edges)
let cq = vector(edges)
let dclks = vector(edges)
let ddirect = vector(edges)
let ddout = vector(edges)
let doutsign = vector(edges)
let level = vector(4)
let dlevel = vector(4)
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
  meas tran tdirect when direct=0 cross=1 from=$&ts to=$&tend
  let ddirect[k] = tdirect - ts
  let dirsign[k] = vend gt vstart

  meas tran tdout when v(dout)=half cross=1 from=$&tc to=$&tend
  meas tran vdout find v(dout) at=$&tend
  let ddout[k] = tdout - tc
  let doutsign[k] = vdout gt half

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
  meas tran vdp find v(dirp) at=$&tlate
  meas tran vdn find v(dirn) at=$&tlate
  if vdp gt vdn
    let dlevel[0] = vdp
    let dlevel[3] = vdn
  else
    let dlevel[1] = vdp
    let dlevel[2] = vdn
  end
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

let rise_delay = 0
let fall_delay = 0
let dout_rise = 0
let dout_fall = 0
let dout_rises = 0
let k = 0
while k lt edges
  if dirsign[k] gt 0.5
    let rise_delay = rise_delay + delay[k] / (edges / 2)
  else
    let fall_delay = fall_delay + delay[k] / (edges / 2)
  end
  if doutsign[k] gt 0.5
    let dout_rise = dout_rise + ddout[k] / (edges / 2)
    let dout_rises = dout_rises + 1
  else
    let dout_fall = dout_fall + ddout[k] / (edges / 2)
  end
  let k = k + 1
end

let settle_ns = 1e9 * vecmax(settle)
let t_cq_ns = 1e9 * mean(cq)
let t_dac_ns = 1e9 * mean(delay) - t_cq_ns
let d_ns = 1e9 * mean(dclks)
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
let direct_p_high = dlevel[0]
let direct_p_low = dlevel[1]
let direct_n_high = dlevel[2]
let direct_n_low = dlevel[3]
let direct_delay_ns = 1e9 * mean(ddirect)
let clk_dout_rise_ns = 1e9 * dout_rise
let clk_dout_fall_ns = 1e9 * dout_fall
let dout_rise_edges = dout_rises
let droop_p_mv = droop_p
let droop_n_mv = droop_n
let ref_glitch_mv = ref_glitch
print settle_ns t_cq_ns t_dac_ns d_ns edge_mismatch_ps toggles
print main_p_high main_p_low main_n_high main_n_low droop_p_mv droop_n_mv ref_glitch_mv
print direct_p_high direct_p_low direct_n_high direct_n_low direct_delay_ns
print clk_dout_rise_ns clk_dout_fall_ns dout_rise_edges

.endc
