* yelmon VBP driver loop gain

.param test=0 iin=100u

* supplies; the photodiode returns to its own source
vdd vdd 0 {vdd}
vpd vpd 0 {vdd}

* reference current drawn out of IREF, with its source's shunt
viref iref irefs 0
iref irefs 0 12.5u
rirefs irefs 0 1g
cirefs irefs 0 1p

* photodiode at half scale in normal mode
ipd vpd iin {iin}
cpd iin vpd 2p

* mode pins through 50 Ohm; test mode puts the test units' gates on VBP
vtest test_drv 0 {test*vdd}
rtest test_drv test 50
vtsel tsel_drv 0 {test*vdd}
rtsel tsel_drv tsel 50

* DAC held on the dump node
vdacon dacon_drv 0 0
rdacon dacon_drv dacon 50
vdaconb daconb_drv 0 {vdd}
rdaconb daconb_drv daconb 50

* OTA bias outputs into diodes like the OTAs' own: OTA1's 5/1, OTA2's 8/2
xib1 ib1 ib1 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xib2a ib2 ib2 0 0 sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* the top level's estimated wire loads
xw_iin iin_int 0 cparasitic c=40f
xw_vbp vbp 0 cparasitic c=80f
xw_vbpc vbpc 0 cparasitic c=60f

* SUM held at VCM1, standing in for the first integrator's virtual ground
esum sum 0 vcm1 0 1

* blocks, with VBP split at the probe: the driver and the support cell's own copies on one side,
* the reference unit, the arrays, the bias cell and the test source on the other
xtestsrc vdd 0 iin iin_int test tsel vbp vbpc yelmon_testsrc
xcore vdd 0 iref vbp vbpc vbnc iin_int igate mi_x mo_x mo_g steer sum yelmon_core
xsupport vdd 0 iref vbps vbnc iin_int igate mi_x mo_x mo_g steer sum 0 dacon daconb yelmon_support
xbias vdd 0 vbp vbpc ib1 ib2 vcm1 vcm2 yelmon_bias

* Tian probe between the driver and the gate line
vprobe vbp vbps dc 0 ac 1
iprobe 0 vbp dc 0 ac 0

.control
set num_threads=1
set worst = 1000
set opok = 1

* normal mode, then test mode high with the test units on VBP
compose case_test values 0 1
compose case_iin values 100e-6 0
let index = 0
repeat 2
  let value = case_test[index]
  alterparam test = $&value
  let value = case_iin[index]
  alterparam iin = $&value
  reset
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  set mode = "$&index"

  * check the operating point: the reference unit's drain current against the pin's
  op
  let iref_ua = 1e6*i(viref)
  let ref_ua = 1e6*@n.xcore.xrefc.nsg13_lv_pmos[ids]
  let dac_ua = 1e6*@n.xcore.xdac1c.nsg13_lv_pmos[ids]
  let ref_err_pct = 100*(ref_ua - iref_ua)/iref_ua
  let dac_err_pct = 100*(dac_ua - iref_ua)/iref_ua
  let follower_ua = 1e6*@n.xsupport.xbf.nsg13_lv_nmos[ids]
  let follower_us = 1e6*@n.xsupport.xbf.nsg13_lv_nmos[gm]
  let ref_us = 1e6*@n.xcore.xrefb.nsg13_lv_pmos[gm]
  let vgs_mv = 1000*(v(iref) - v(vbp))
  let probe_na = 1e9*i(vprobe)
  echo "case $mode: probe_na = $&probe_na, bf_s_v = $&v(xsupport.bf_s), ref_err_pct = $&ref_err_pct, dac_err_pct = $&dac_err_pct, vbp_v = $&v(vbp), iref_v = $&v(iref), vgs_mv = $&vgs_mv, follower_ua = $&follower_ua, follower_us = $&follower_us, ref_us = $&ref_us"
  if abs(ref_err_pct) gt 0.05
    set opok = 0
  end

  * loop gain by Tian's method
  ac dec 40 10 1g
  set first = $curplot
  let vb1 = v(vbp)
  let ip1 = i(vprobe)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 10 1g
  let vb2 = v(vbp)
  let ip2 = i(vprobe)
  let tloop = -1/(1-1/(2*({$first}.ip1*vb2-{$first}.vb1*ip2)+{$first}.vb1+ip2))
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  meas ac ugf when tdb=0 fall=last
  meas ac phu find tph when tdb=0 fall=last
  meas ac gain_low find tdb at=10
  let ugf_khz = ugf/1e3
  let pm = 180 + phu
  if pm > 180
    let pm = pm - 360
  end
  echo "case $mode: ugf_khz = $&ugf_khz, low_gain_db = $&gain_low, pm = $&pm"
  if pm < $worst
    set worst = "$&pm"
  end
  setplot const
  let index = index + 1
end
if $opok = 1
  echo "pm_deg = $worst"
else
  echo "reference current off target, no phase margin reported"
end
.endc

.end
