capbank: switch resistance, bank capacitance and virtual-ground parasitics of moret_capbank

* supplies, common mode and trim levels
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 10
rhigh vdd hi 1k
rlow vss lo 1k

* one bit on at a time, test signal on out, vg held by its source
vout1 out1 0 dc 0.9 ac 1
vvg1 vg1 0 0.9
xb1 out1 vg1 vcm hi lo lo lo lo vdd vss moret_capbank
vout2 out2 0 dc 0.9 ac 1
vvg2 vg2 0 0.9
xb2 out2 vg2 vcm lo hi lo lo lo vdd vss moret_capbank
vout4 out4 0 dc 0.9 ac 1
vvg4 vg4 0 0.9
xb4 out4 vg4 vcm lo lo hi lo lo vdd vss moret_capbank
vout8 out8 0 dc 0.9 ac 1
vvg8 vg8 0 0.9
xb8 out8 vg8 vcm lo lo lo hi lo vdd vss moret_capbank
vout16 out16 0 dc 0.9 ac 1
vvg16 vg16 0 0.9
xb16 out16 vg16 vcm lo lo lo lo hi vdd vss moret_capbank

* codes 0, 12 and 31 driven from out
voa0 oa0 0 dc 0.9 ac 1
vga0 ga0 0 0.9
xa0 oa0 ga0 vcm lo lo lo lo lo vdd vss moret_capbank
voa12 oa12 0 dc 0.9 ac 1
vga12 ga12 0 0.9
xa12 oa12 ga12 vcm lo lo hi hi lo vdd vss moret_capbank
voa31 oa31 0 dc 0.9 ac 1
vga31 ga31 0 0.9
xa31 oa31 ga31 vcm hi hi hi hi hi vdd vss moret_capbank

* the same codes driven from vg, out held
vov0 ov0 0 0.9
vgv0 gv0 0 dc 0.9 ac 1
xv0 ov0 gv0 vcm lo lo lo lo lo vdd vss moret_capbank
vov12 ov12 0 0.9
vgv12 gv12 0 dc 0.9 ac 1
xv12 ov12 gv12 vcm lo lo hi hi lo vdd vss moret_capbank
vov31 ov31 0 0.9
vgv31 gv31 0 dc 0.9 ac 1
xv31 ov31 gv31 vcm hi hi hi hi hi vdd vss moret_capbank

.control
set num_threads=1
ac lin 1 10meg 10meg
let omega = 2*pi*10e6

* bit switches
let ron_bit0 = real(v(xb1.sw0)/i(vvg1))
let ron_bit1 = real(v(xb2.sw1)/i(vvg2))
let ron_bit2 = real(v(xb4.sw2)/i(vvg4))
let ron_bit3 = real(v(xb8.sw3)/i(vvg8))
let ron_bit4 = real(v(xb16.sw4)/i(vvg16))
let cbit0 = imag(i(vvg1)/(v(out1) - v(xb1.sw0)))/omega
let cbit1 = imag(i(vvg2)/(v(out2) - v(xb2.sw1)))/omega
let cbit2 = imag(i(vvg4)/(v(out4) - v(xb4.sw2)))/omega
let cbit3 = imag(i(vvg8)/(v(out8) - v(xb8.sw3)))/omega
let cbit4 = imag(i(vvg16)/(v(out16) - v(xb16.sw4)))/omega
let c_unit_ff = cbit0*1e15
let tau_bit0_ps = ron_bit0*cbit0*1e12
let tau_bit1_ps = ron_bit1*cbit1*1e12
let tau_bit2_ps = ron_bit2*cbit2*1e12
let tau_bit3_ps = ron_bit3*cbit3*1e12
let tau_bit4_ps = ron_bit4*cbit4*1e12
echo "ron_bit0 = $&ron_bit0"
echo "ron_bit1 = $&ron_bit1"
echo "ron_bit2 = $&ron_bit2"
echo "ron_bit3 = $&ron_bit3"
echo "ron_bit4 = $&ron_bit4"
echo "c_unit_ff = $&c_unit_ff"
echo "tau_bit0_ps = $&tau_bit0_ps"
echo "tau_bit1_ps = $&tau_bit1_ps"
echo "tau_bit2_ps = $&tau_bit2_ps"
echo "tau_bit3_ps = $&tau_bit3_ps"
echo "tau_bit4_ps = $&tau_bit4_ps"

* bank capacitance from out to vg
let cout0 = imag(i(vga0)/v(oa0))/omega
let cout12 = imag(i(vga12)/v(oa12))/omega
let cout31 = imag(i(vga31)/v(oa31))/omega
let c_code0_pf = cout0*1e12
let c_code12_pf = cout12*1e12
let c_code31_pf = cout31*1e12
echo "c_code0_pf = $&c_code0_pf"
echo "c_code12_pf = $&c_code12_pf"
echo "c_code31_pf = $&c_code31_pf"

* parasitic at vg: all that vg drives less the path to out
let cpar_code0_ff = (imag(-i(vgv0)/v(gv0))/omega - cout0)*1e15
let cpar_code12_ff = (imag(-i(vgv12)/v(gv12))/omega - cout12)*1e15
let cpar_code31_ff = (imag(-i(vgv31)/v(gv31))/omega - cout31)*1e15
echo "cpar_code0_ff = $&cpar_code0_ff"
echo "cpar_code12_ff = $&cpar_code12_ff"
echo "cpar_code31_ff = $&cpar_code31_ff"
.endc
.end
