* tian probes: vip/vin in series from the virtual grounds (drvp, drvn) to the OTA inputs, iip/iin
* into the virtual grounds; vcp/icp the same between cms (drvc) and cmi.
* results are forced to 0 when the operating point is more than 50 mV off, or the start-up reset's latch
* (xchain.rel) is not released.

.control
foreach c 0 31
  alterparam code = $c
  reset
  save v(outp) v(outn) v(vcm) v(drvp) v(drvn) v(drvc) i(vip) i(vin) i(vcp) v(vdd) v(xchain.rel)
  op
  let out_cm_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
  let out_diff_mv = 1000*(v(outp) - v(outn))
  let reset_rel_v = v(xchain.rel)
  let op_valid = abs(out_cm_mv) lt 50 and abs(out_diff_mv) lt 50 and reset_rel_v gt 0.9*v(vdd)

  alter @vip[acmag] = 1
  alter @vin[acmag] = 1
  alter @vin[acphase] = 180
  ac dec 40 1e6 1e10
  alter @vip[acmag] = 0
  alter @vin[acmag] = 0
  alter @iip[acmag] = 1
  alter @iin[acmag] = 1
  alter @iin[acphase] = 180
  ac dec 40 1e6 1e10
  alter @iip[acmag] = 0
  alter @iin[acmag] = 0

  alter @vcp[acmag] = 1
  ac dec 40 1e6 1e10
  alter @vcp[acmag] = 0
  alter @icp[acmag] = 1
  ac dec 40 1e6 1e10
  alter @icp[acmag] = 0

  let a1 = (ac1.i(vip) - ac1.i(vin))/2
  let b1 = (ac1.v(drvp) - ac1.v(drvn))/2
  let a2 = (ac2.i(vip) - ac2.i(vin))/2
  let b2 = (ac2.v(drvp) - ac2.v(drvn))/2
  let tdm = -1/(1 - 1/(2*(a1*b2 - b1*a2) + b1 + a2))
  let c1 = ac3.i(vcp)
  let d1 = ac3.v(drvc)
  let c2 = ac4.i(vcp)
  let d2 = ac4.v(drvc)
  let tcm = -1/(1 - 1/(2*(c1*d2 - d1*c2) + d1 + c2))

  * margin to -180, continuous across the +-180 wrap
  let dm_db = db(tdm)
  let dm_margin = 180 - abs(180/pi*ph(tdm))
  let cm_db = db(tcm)
  let cm_margin = 180 - abs(180/pi*ph(tcm))
  meas ac ugf when dm_db=0 fall=1
  meas ac pm find dm_margin at=ugf
  meas ac cm_ugf when cm_db=0 fall=1
  meas ac cm_pm find cm_margin at=cm_ugf

  let out_cm_mv = op1.out_cm_mv
  let out_diff_mv = op1.out_diff_mv
  let reset_rel_v = op1.reset_rel_v
  let op_valid = op1.op_valid
  let ugf_mhz = op_valid*ugf/1e6
  let pm_deg = op_valid*pm
  let cm_ugf_mhz = op_valid*cm_ugf/1e6
  let cm_pm_deg = op_valid*cm_pm
  echo "code = $c"
  print out_cm_mv out_diff_mv reset_rel_v op_valid ugf_mhz pm_deg cm_ugf_mhz cm_pm_deg
  destroy all
end
.endc
