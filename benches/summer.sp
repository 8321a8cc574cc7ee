summer: weights, summing-node time constant and test gate resistance of moret_summer

* supplies and enables
vvdd vdd 0 {vdd}
vvss vss 0 0
rhigh vdd enhigh 1k
rlow vss enlow 1k
vrefp_src refp_src 0 1.4
rrefp refp_src refp 10
vclk clk_src 0 0
rclk clk_src clk 50

* test path enabled
vx2p_on sx2p_on 0 dc 0.9 ac 0.5
vx2n_on sx2n_on 0 dc 0.9 ac 0.5 180
rx2p_on sx2p_on x2p_on 50
rx2n_on sx2n_on x2n_on 50
vdp_on sdp_on 0 dc 1.4 ac 0
vdn_on sdn_on 0 dc 0.4 ac 0 180
rdp_on sdp_on dp_on 100
rdn_on sdn_on dn_on 100
vtp_on stp_on 0 dc 0.9 ac 0
vtn_on stn_on 0 dc 0.9 ac 0 180
rtp_on stp_on tp_on 50
rtn_on stn_on tn_on 50
vcm_on scm_on 0 dc 0.9 ac 0
rcm_on scm_on cm_on 10
xon vdd vss x2p_on x2n_on dp_on dn_on tp_on tn_on enhigh cm_on refp sump_on sumn_on moret_summer

* test path tied to vcm
vx2p_off sx2p_off 0 dc 0.9 ac 0.5
vx2n_off sx2n_off 0 dc 0.9 ac 0.5 180
rx2p_off sx2p_off x2p_off 50
rx2n_off sx2n_off x2n_off 50
vdp_off sdp_off 0 dc 1.4 ac 0
vdn_off sdn_off 0 dc 0.4 ac 0 180
rdp_off sdp_off dp_off 100
rdn_off sdn_off dn_off 100
vtp_off stp_off 0 dc 0.9 ac 0
vtn_off stn_off 0 dc 0.9 ac 0 180
rtp_off stp_off tp_off 50
rtn_off stn_off tn_off 50
vcm_off scm_off 0 dc 0.9 ac 0
rcm_off scm_off cm_off 10
xoff vdd vss x2p_off x2n_off dp_off dn_off tp_off tn_off enlow cm_off refp sump_off sumn_off moret_summer

* the comparator itself and the summing-node wires of moret, with the strongarm held in reset as it is
* through the half period before each sample, so tau_ns is the lag that the main dac's step meets
xqon vdd vss sump_on sumn_on clk clk qon qbon ron rbon doon moret_quantizer
xqoff vdd vss sump_off sumn_off clk clk qoff qboff roff rboff dooff moret_quantizer
cwpon sump_on vss 10f
cwnon sumn_on vss 10f
cwpoff sump_off vss 10f
cwnoff sumn_off vss 10f

* vdd down while vcm, the test pins and vrefp are driven
vdead vdd_dead 0 0
vx2_dead sx2_dead 0 0.9
rx2p_dead sx2_dead x2p_dead 50
rx2n_dead sx2_dead x2n_dead 50
vd_dead sd_dead 0 0.9
rdp_dead sd_dead dp_dead 100
rdn_dead sd_dead dn_dead 100
vtp_dead stp_dead 0 1.4
vtn_dead stn_dead 0 0.4
rtp_dead stp_dead tp_dead 50
rtn_dead stn_dead tn_dead 50
vcm_dead scm_dead 0 0.9
rcm_dead scm_dead cm_dead 10
vrefp_dead srefp_dead 0 1.4
rrefp_dead srefp_dead refp_dead 10
xdead vdd_dead vss x2p_dead x2n_dead dp_dead dn_dead tp_dead tn_dead vss cm_dead refp_dead sump_dead sumn_dead moret_summer

.control
set num_threads=1

* x2 drive: summing-node bandwidth and delay
* the long resistors act as RC lines, so the roll-off is not one pole and the time constant is taken
* as the group delay at 1 MHz, which is the Elmore delay seen by the loop
ac dec 20 1k 10g
let gain_on = mag((v(sump_on) - v(sumn_on))/(v(x2p_on) - v(x2n_on)))
let gain_off = mag((v(sump_off) - v(sumn_off))/(v(x2p_off) - v(x2n_off)))
let norm_on = gain_on/gain_on[0]
let norm_off = gain_off/gain_off[0]
meas ac bw_hz when norm_on = 0.70711
meas ac bw_hz_off when norm_off = 0.70711
ac lin 1 1meg 1meg
let tau_ns = -1e9*phase((v(sump_on) - v(sumn_on))/(v(x2p_on) - v(x2n_on)))/(2*pi*1e6)
let tau_ns_off = -1e9*phase((v(sump_off) - v(sumn_off))/(v(x2p_off) - v(x2n_off)))/(2*pi*1e6)
echo "tau_ns = $&tau_ns"
echo "tau_ns_off = $&tau_ns_off"

* x2 drive at 1 kHz, with the gate resistances at vcm
* the gates are driven from the summing side, so that their terminals stay at the bench level
ac lin 1 1k 1k
let sum_on = real(v(sump_on) - v(sumn_on))
let x2_on = real(v(x2p_on) - v(x2n_on))
let dir_on = real(v(dp_on) - v(dn_on))
let test_on = real(v(tp_on) - v(tn_on))
let sum_off = real(v(sump_off) - v(sumn_off))
let x2_off = real(v(x2p_off) - v(x2n_off))
let dir_off = real(v(dp_off) - v(dn_off))
set s1 = "$&sum_on"
set a1 = "$&x2_on"
set b1 = "$&dir_on"
set c1 = "$&test_on"
set s1off = "$&sum_off"
set a1off = "$&x2_off"
set b1off = "$&dir_off"
* the vcm gates share one pin, so their resistance is read as a share of r_t, which the enabled copy gives in ohm
let rt = real((v(sump_on) - v(xon.tp))/((v(tp_on) - v(stp_on))/50))
let vcm_p = real((v(xoff.tp) - v(cm_off))/(v(sump_off) - v(xoff.tp)))
let vcm_n = real((v(xoff.tn) - v(cm_off))/(v(sumn_off) - v(xoff.tn)))
let vcm_share = vcm_p
if vcm_n > vcm_p
  let vcm_share = vcm_n
end
let ron_vcm_pct = 100*vcm_share
let ron_vcm_ohm = vcm_share*rt
echo "ron_vcm_ohm = $&ron_vcm_ohm"
echo "ron_vcm_pct = $&ron_vcm_pct"

* test gates across the test range, testn mirrored about vcm
set rgates = ( )
set shares = ( )
foreach level 0.9 0.65 0.4
  let mirror = 1.8 - $level
  alter vtp_on dc=$level
  alter vtn_on dc=$&mirror
  ac lin 1 1k 1k
  let rgate_p = real((v(xon.tp) - v(tp_on))/((v(tp_on) - v(stp_on))/50))
  let rgate_n = real((v(xon.tn) - v(tn_on))/((v(tn_on) - v(stn_on))/50))
  let share_p = real((v(xon.tp) - v(tp_on))/(v(sump_on) - v(xon.tp)))
  let share_n = real((v(xon.tn) - v(tn_on))/(v(sumn_on) - v(xon.tn)))
  set rgates = ( $rgates "$&rgate_p" "$&rgate_n" )
  set shares = ( $shares "$&share_p" "$&share_n" )
end
compose rgate_all values $rgates
compose share_all values $shares
let ron_test_ohm = vecmax(rgate_all)
let ron_test_pct = 100*vecmax(share_all)
echo "ron_test_ohm = $&ron_test_ohm"
echo "ron_test_pct = $&ron_test_pct"
alter vtp_on dc=0.9
alter vtn_on dc=0.9

* direct DAC drive
alter vx2p_on acmag=0
alter vx2n_on acmag=0
alter vx2p_off acmag=0
alter vx2n_off acmag=0
alter vdp_on acmag=0.5
alter vdn_on acmag=0.5
alter vdp_off acmag=0.5
alter vdn_off acmag=0.5
ac lin 1 1k 1k
let sum_on = real(v(sump_on) - v(sumn_on))
let x2_on = real(v(x2p_on) - v(x2n_on))
let dir_on = real(v(dp_on) - v(dn_on))
let test_on = real(v(tp_on) - v(tn_on))
let sum_off = real(v(sump_off) - v(sumn_off))
let x2_off = real(v(x2p_off) - v(x2n_off))
let dir_off = real(v(dp_off) - v(dn_off))
set s2 = "$&sum_on"
set a2 = "$&x2_on"
set b2 = "$&dir_on"
set c2 = "$&test_on"
set s2off = "$&sum_off"
set a2off = "$&x2_off"
set b2off = "$&dir_off"

* test drive, and its leak when disabled
alter vdp_on acmag=0
alter vdn_on acmag=0
alter vdp_off acmag=0
alter vdn_off acmag=0
alter vtp_on acmag=0.5
alter vtn_on acmag=0.5
alter vtp_off acmag=0.5
alter vtn_off acmag=0.5
ac lin 1 1k 1k
let sum_on = real(v(sump_on) - v(sumn_on))
let x2_on = real(v(x2p_on) - v(x2n_on))
let dir_on = real(v(dp_on) - v(dn_on))
let test_on = real(v(tp_on) - v(tn_on))
let w_test_off = mag((v(sump_off) - v(sumn_off))/(v(tp_off) - v(tn_off)))
echo "w_test_off = $&w_test_off"
set s3 = "$&sum_on"
set a3 = "$&x2_on"
set b3 = "$&dir_on"
set c3 = "$&test_on"

* weights solved from the three drives, since each pin is loaded by the other sources
let det = $a1*($b2*$c3 - $b3*$c2) - $b1*($a2*$c3 - $a3*$c2) + $c1*($a2*$b3 - $a3*$b2)
let w_x2 = ($s1*($b2*$c3 - $b3*$c2) - $b1*($s2*$c3 - $s3*$c2) + $c1*($s2*$b3 - $s3*$b2))/det
let w_dir = ($a1*($s2*$c3 - $s3*$c2) - $s1*($a2*$c3 - $a3*$c2) + $c1*($a2*$s3 - $a3*$s2))/det
let w_test = ($a1*($b2*$s3 - $b3*$s2) - $b1*($a2*$s3 - $a3*$s2) + $s1*($a2*$b3 - $a3*$b2))/det
let w_sum = w_x2 + w_dir + w_test
echo "w_x2 = $&w_x2"
echo "w_dir = $&w_dir"
echo "w_test = $&w_test"
echo "w_sum = $&w_sum"
set wx2 = "$&w_x2"
set wdir = "$&w_dir"
set wtest = "$&w_test"
let det_off = $a1off*$b2off - $a2off*$b1off
let w_x2_off = ($s1off*$b2off - $s2off*$b1off)/det_off
let w_dir_off = ($a1off*$s2off - $a2off*$s1off)/det_off
echo "w_x2_off = $&w_x2_off"
echo "w_dir_off = $&w_dir_off"
set wx2off = "$&w_x2_off"
set wdiroff = "$&w_dir_off"

* vcm drive with the test path off
alter vtp_off acmag=0
alter vtn_off acmag=0
alter vcm_off acmag=1
ac lin 1 1k 1k
let w_vcm_off = real((v(sump_off) - $wx2off*v(x2p_off) - $wdiroff*v(dp_off))/v(cm_off))
let w_sum_off = $wx2off + $wdiroff + w_vcm_off
echo "w_vcm_off = $&w_vcm_off"
echo "w_sum_off = $&w_sum_off"

* the tone at both peaks of its swing, against the small-signal weight
alter vtp_on dc=0.4
alter vtn_on dc=1.4
op
let sum_low = v(sump_on) - v(sumn_on)
let x2_low = v(x2p_on) - v(x2n_on)
let dir_low = v(dp_on) - v(dn_on)
let test_low = v(tp_on) - v(tn_on)
set sum_low = "$&sum_low"
set x2_low = "$&x2_low"
set dir_low = "$&dir_low"
set test_low = "$&test_low"
alter vtp_on dc=1.4
alter vtn_on dc=0.4
op
let swing = v(tp_on) - v(tn_on) - $test_low
let tone_gain = (v(sump_on) - v(sumn_on) - $sum_low - $wx2*(v(x2p_on) - v(x2n_on) - $x2_low) - $wdir*(v(dp_on) - v(dn_on) - $dir_low))/swing
let tone_gain_ratio = tone_gain/$wtest
let tone_gain_error_pct = 100*(tone_gain_ratio - 1)
echo "tone_swing_v = $&swing"
echo "tone_gain_ratio = $&tone_gain_ratio"
echo "tone_gain_error_pct = $&tone_gain_error_pct"

* pin currents with vdd down, each into the cell, and what leaves by the vdd pin
let dead_vdd_ua = 1e6*i(vdead)
let dead_vcm_ua = -1e6*i(vcm_dead)
let dead_vrefp_ua = -1e6*i(vrefp_dead)
let dead_testp_ua = -1e6*i(vtp_dead)
let dead_testn_ua = -1e6*i(vtn_dead)
let dead_x2_ua = -1e6*i(vx2_dead)
let dead_dir_ua = -1e6*i(vd_dead)
echo "dead_vdd_ua = $&dead_vdd_ua"
echo "dead_vcm_ua = $&dead_vcm_ua"
echo "dead_vrefp_ua = $&dead_vrefp_ua"
echo "dead_testp_ua = $&dead_testp_ua"
echo "dead_testn_ua = $&dead_testn_ua"
echo "dead_x2_ua = $&dead_x2_ua"
echo "dead_dir_ua = $&dead_dir_ua"
compose dead_all values $&dead_vdd_ua $&dead_vcm_ua $&dead_vrefp_ua $&dead_testp_ua $&dead_testn_ua $&dead_x2_ua $&dead_dir_ua
let dead_pin_max_ua = vecmax(abs(dead_all))
echo "dead_pin_max_ua = $&dead_pin_max_ua"
.endc
.end
