reset_switches: band edges of the detector, and the off switches' capacitance and leakage
.include ../build/xschem/moret_reset.spice

vvdd vdd 0 {vdd}
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 10
vvrefp vrefp_source 0 1.4
rrefp vrefp_source vrefp 10

* released, clock stopped: one virtual ground 50 mv off vcm with an ac test source, one output pair 0.8 v apart
vgoff vgo 0 dc 0.95 ac 1
vmoff vgo vgo1p 0
vxop xop 0 1.3
vxon xon 0 0.5
vmx xon xon1 0
rso vcm cmso 50k
xoff vdd 0 vrefp vcm 0 cmso cmso xop xon1 vgo1p vcm xop xon vcm vcm relo moret_reset
* 1 kohm outdrives the held latch, so the operating point finds it released on every solver path
rrelo vdd relo 1k

* held, clock stopped, so neither the count nor the timeout moves: one sense swept slowly past vcm through
* the sense network's 50 kohm, 0.01 mv/ns so the comparators' lag stays under 0.5 mv, the other at vcm
vband bands 0 pwl(0 0.87 0.1u 0.87 6.1u 0.93)
rband bands cmsb 50k
xband vdd 0 vrefp vcm 0 cmsb vcm xb1p xb1n vcm vcm xb2p xb2n vcm vcm relb moret_reset

.ic v(relb)=0 v(xband.kn)=0 v(xband.tn)=0

.control
op
let leak_vg_na = 1e9*abs(i(vmoff))
let leak_x_na = 1e9*abs(i(vmx))
let off_released = v(relo)/v(vdd)
print leak_vg_na leak_x_na off_released
ac lin 1 1meg 1meg
let off_cap_vg_ff = 1e15*abs(imag(i(vmoff)))/(2*pi*1e6)
print off_cap_vg_ff
tran 1n 6.1u 0 5n
meas tran band_low find v(bands) when v(xband.inband)=0.9 rise=1
meas tran band_high find v(bands) when v(xband.inband)=0.9 fall=1
let band_low_mv = 1000*(band_low - 0.9)
let band_high_mv = 1000*(band_high - 0.9)
let band_held = 1 - maximum(v(relb))/v(vdd)[0]
let low = abs(band_low_mv)
let high = abs(band_high_mv)
let band_edge_mv = (low + high + abs(low - high))/2
print band_low_mv band_high_mv band_edge_mv band_held
.endc
.end
