* yelmon dump hold amplifier loop gain

* supplies; the photodiode returns to its own source
vdd vdd 0 {vdd}
vpd vpd 0 {vdd}

* reference current drawn out of IREF, with its source's shunt
viref iref irefs 0
iref irefs 0 12.5u
rirefs irefs 0 1g
cirefs irefs 0 1p

* photodiode, set per state below
ipd vpd iin 100u
cpd iin vpd 2p

* mode pins low through 50 Ohm, so the input reaches the mirror through the swap switch
vtest test_drv 0 0
rtest test_drv test 50
vtsel tsel_drv 0 0
rtsel tsel_drv tsel 50

* steering drive through 50 Ohm, set to the dump or the pulse state below
vdacon dacon_drv 0 0
rdacon dacon_drv dacon 50
vdaconb daconb_drv 0 {vdd}
rdaconb daconb_drv daconb 50

* reset released, latch idle
vrst rst_drv 0 0
rrst rst_drv rst 50
vrstb rstb_drv 0 {vdd}
rrstb rstb_drv rstb 50
vclks clks_drv 0 0
rclks clks_drv clks 50

* mirror current returned into SUM, less the DAC's 62.5 uA in the pulse state, set per state below
ibal 0 sum 15.625u

* blocks, with the held node split from the pair's sensing gate at the probe
xtestsrc vdd 0 iin iin_int test tsel vbp vbpc mi_x yelmon_testsrc
xcore vdd 0 iref vbp vbpc vbnc iin_int igate mi_x mo_x mo_g steer sum yelmon_core
* first guess of the operating point on the core's high-impedance nodes; without it ngspice's gmin
* stepping failed on some mismatch samples of the extracted core
.nodeset v(iin_int)={0.44*vdd} v(igate)={0.2*vdd} v(vbp)={1.79*vdd-1.63} v(iref)={1.79*vdd-1.63} v(vbpb)={vdd-0.68} v(vbpc)={vdd-0.98}
xsupport vdd 0 vbp vbnc iin_int igate mi_x mo_x mo_g steer sum 0 dacon daconb hold hold_sense vbpb yelmon_support
xbias vdd 0 vbpb vbpc ib1 ib2 vcm1 vcm2 yelmon_bias
xota1 vdd 0 vcm1 sum out1 ib1 yelmon_ota1
xfilter sum out1 s2 out2 rst rstb vdd 0 yelmon_loopfilter
xota2 vdd 0 vcm2 s2 out2 ib2 yelmon_ota2
xlatch vdd 0 vcm2 out2 clks rst q qb yelmon_latch

* wire loads as on the top level
xw_sum sum 0 cparasitic c=40f
xw_iin iin_int 0 cparasitic c=40f
xw_vbp vbp 0 cparasitic c=80f
xw_vbpc vbpc 0 cparasitic c=60f
xw_out1 out1 0 cparasitic c=30f
xw_out2 out2 0 cparasitic c=20f
xw_vcm1 vcm1 0 cparasitic c=30f
xw_vcm2 vcm2 0 cparasitic c=40f
xw_dacon dacon 0 cparasitic c=30f
xw_daconb daconb 0 cparasitic c=30f

* Tian probe between the held node and the pair's sensing gate
vprobe hold_sense hold dc 0 ac 1
iprobe 0 hold_sense dc 0 ac 0

* DC servos, bench only
* Each integrator is closed at DC through a 1 GH choke from a level-shifted copy of its output,
* so OUT1 and OUT2 sit at VCM2 and the chokes are open above a few Hz. The copies are referred to
* ground, so that no servo current flows into the VCM taps.
bsv1 sv1 0 v=v(vcm1)+v(out1)-v(vcm2)
lsv1 sv1 sum 1g
bsv2 sv2 0 v=v(vcm2)+v(out2)-v(vcm2)
lsv2 sv2 s2 1g
.nodeset v(sum)={0.35*vdd} v(hold)={0.35*vdd} v(out1)={0.45*vdd} v(s2)={0.45*vdd} v(out2)={0.45*vdd}

.control
set num_threads=1
set worst = 1000
set opok = 1

* run the dump state (DACON low) and the pulse state (DACON high, the dump switch open) at
* 0, 100 and 200 uA in
set names = ( dump_0u dump_100u dump_200u pulse_0u pulse_100u pulse_200u )
set inputs = ( 0 100e-6 200e-6 0 100e-6 200e-6 )
set pulses = ( 0 0 0 1 1 1 )
foreach index 1 2 3 4 5 6
  set state = $names[$index]
  let input_a = $inputs[$index]
  let state_a = (input_a + 25e-6)/8 - 62.5e-6*$pulses[$index]
  alter ipd dc = $&input_a
  alter ibal dc = $&state_a
  op
  let supply_v = v(vdd)
  if $pulses[$index] = 1
    alter vdacon dc = $&supply_v
    alter vdaconb dc = 0
  else
    alter vdacon dc = 0
    alter vdaconb dc = $&supply_v
  end
  alter vprobe acmag = 1
  alter iprobe acmag = 0

  * check the operating point: SUM at VCM1, and the held node at SUM in the dump state
  op
  let sum_err_mv = 1000*(v(sum)-v(vcm1))
  let servo_ua = 1e6*i(lsv1)
  let hold_err_mv = 1000*(v(hold)-v(sum))
  let gate_v = v(xsupport.dump_gate)
  echo "$state: servo_ua = $&servo_ua, sum_err_mv = $&sum_err_mv, hold_err_mv = $&hold_err_mv, hold_v = $&v(hold), sink_gate_v = $&gate_v"
  if abs(sum_err_mv) gt 5
    set opok = 0
  end
  if $pulses[$index] = 0
    if abs(hold_err_mv) gt 50
      set opok = 0
    end
  end

  * loop gain by Tian's method
  ac dec 40 1k 10g
  set first = $curplot
  let vb1 = v(hold_sense)
  let ip1 = i(vprobe)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1k 10g
  let vb2 = v(hold_sense)
  let ip2 = i(vprobe)
  let tloop = -1/(1-1/(2*({$first}.ip1*vb2-{$first}.vb1*ip2)+{$first}.vb1+ip2))
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)

  * Start from figures that fail, because a meas that finds no crossing keeps the old value.
  let ugf = -1
  let phu = -180
  meas ac ugf when tdb=0 fall=last
  meas ac phu find tph when tdb=0 fall=last
  meas ac gain_low find tdb at=1k
  if ugf le 0
    set opok = 0
  end
  let ugf_mhz = ugf/1e6
  let pm = 180 + phu
  if pm > 180
    let pm = pm - 360
  end
  echo "$state: ugf_mhz = $&ugf_mhz, low_gain_db = $&gain_low, pm = $&pm"
  echo "{$state}_ugf_mhz = $&ugf_mhz"
  echo "{$state}_pm_deg = $&pm"
  echo "{$state}_gain_db = $&gain_low"
  if pm < $worst
    set worst = "$&pm"
  end
end

if $opok = 1
  echo "pm_deg = $worst"
else
  echo "operating point off target, no phase margin reported"
end
.endc

.end
