* yelmon first integrator loop gain

.include ../spice/yelmon_core.spice
.include ../spice/yelmon_support.spice
.include ../spice/yelmon_bias.spice
.include ../spice/yelmon_ota1.spice
.include ../spice/yelmon_ota2.spice
.include ../spice/yelmon_loopfilter.spice
.include ../spice/yelmon_latch.spice

vdd vdd 0 {vdd}

* reference current drawn out of IREF
viref iref irefs dc 0
iiref irefs 0 12.5u
riref irefs 0 1g
ciref irefs 0 1p

* photodiode at half scale, on its own supply
vpd pdsup 0 1.2
ipd pdsup iin_int 100u
cpd iin_int 0 2p

* DAC on the dump node, logic through 50 Ohm; the pulse states below raise DACON
vdacon dacond 0 0
rdacon dacond dacon 50
vdaconb daconbd 0 {vdd}
rdaconb daconbd daconb 50

* reset released, latch idle
vrst rstd 0 0
rrst rstd rst 50
vrstb rstbd 0 {vdd}
rrstb rstbd rstb 50
vclks clksd 0 0
rclks clksd clks 50

* state currents, set per state below
* C1 is open at DC, so the current that C1 carries in the loop is supplied here instead: ibal
* returns the mirror current less the DAC's into SUM, and iload draws the same current out of OUT1.
* OTA1's sink and source then carry the state's current, and the AC response is unchanged.
ibal 0 sum 0
iload out1 0 0

* blocks
xcore vdd 0 iref vbp vbpc vbnc iin_int igate mi_x mo_x mo_g steer sum yelmon_core
* first guess of the operating point on the core's high-impedance nodes; without it ngspice's gmin
* stepping failed on some mismatch samples of the extracted core
.nodeset v(iin_int)={0.44*vdd} v(igate)={0.2*vdd} v(vbp)={1.79*vdd-1.63} v(iref)={1.79*vdd-1.63} v(vbpb)={vdd-0.68} v(vbpc)={vdd-0.98}
xsupport vdd 0 vbp vbnc iin_int igate mi_x mo_x mo_g steer sum 0 dacon daconb hold hold vbpb yelmon_support
xbias vdd 0 vbpb vbpc ib1 ib2 vcm1 vcm2 yelmon_bias
xota1 vdd 0 vcm1 sum o1x ib1 yelmon_ota1
xfilter sum out1 s2 out2 rst rstb vdd 0 yelmon_loopfilter
xota2 vdd 0 vcm2 s2 out2 ib2 yelmon_ota2
xlatch vdd 0 vcm2 out2 clks rst q qb yelmon_latch

* wire loads as on the top level
xw_sum sum 0 cparasitic c=40f
xw_out1 out1 0 cparasitic c=30f
xw_out2 out2 0 cparasitic c=20f
xw_vcm1 vcm1 0 cparasitic c=30f
xw_vcm2 vcm2 0 cparasitic c=40f

* Tian probe between OTA1 and OUT1
vprobe out1 o1x dc 0 ac 1
iprobe 0 out1 dc 0 ac 0

* DC servos, bench only
* Each integrator is closed at DC through a 1 GH choke from a level-shifted copy of its output,
* so OUT1 and OUT2 sit at VCM2 and the chokes are open above a few Hz. The copies are referred to
* ground, so that no servo current flows into the VCM taps.
bsv1 sv1 0 v=v(vcm1)+v(out1)-v(vcm2)
lsv1 sv1 sum 1g
bsv2 sv2 0 v=v(vcm2)+v(out2)-v(vcm2)
lsv2 sv2 s2 1g
.nodeset v(sum)={0.35*vdd} v(out1)={0.45*vdd} v(o1x)={0.45*vdd} v(s2)={0.45*vdd} v(out2)={0.45*vdd}

.control
set num_threads=1
set worst = 1000
set opok = 1

* loop states: the gap between pulses (DAC on the dump node) and the pulse (DACON high, so the
* DAC sources 62.5 uA into SUM and OUT1 sinks the excess over the mirror current)
set names = ( gap_0u gap_100u gap_200u pulse_0u pulse_100u pulse_200u )
set inputs = ( 0 100e-6 200e-6 0 100e-6 200e-6 )
set pulses = ( 0 0 0 1 1 1 )
foreach index 1 2 3 4 5 6
  set state = $names[$index]
  let input_a = $inputs[$index]
  let mirror_a = (input_a + 25e-6)/8
  let dac_a = 62.5e-6*$pulses[$index]
  let state_a = mirror_a - dac_a
  alter ipd dc = $&input_a
  alter ibal dc = $&state_a
  alter iload dc = $&state_a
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

  * check the operating point
  op
  let sum_err_mv = 1000*(v(sum)-v(vcm1))
  let out1_err_mv = 1000*(v(out1)-v(vcm2))
  let servo1_ua = 1e6*i(lsv1)
  let sink_ua = 1e6*@n.xota1.xm12.nsg13_lv_nmos[ids]
  let iref_ua = 1e6*i(viref)
  echo "$state: iref_ua = $&iref_ua, vcm1_v = $&v(vcm1), vcm2_v = $&v(vcm2), servo1_ua = $&servo1_ua, sum_err_mv = $&sum_err_mv, out1_err_mv = $&out1_err_mv, sink_ua = $&sink_ua"
  echo "{$state}_sink_ua = $&sink_ua"
  if abs(sum_err_mv) gt 5
    set opok = 0
  end
  if abs(out1_err_mv) gt 10
    set opok = 0
  end

  * A servo current above 2 uA means that the devices are not at the state's current.
  if abs(servo1_ua) gt 2
    set opok = 0
  end

  * loop gain by Tian's method
  ac dec 40 1k 10g
  set first = $curplot
  let vb1 = v(out1)
  let ip1 = i(vprobe)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1k 10g
  let vb2 = v(out1)
  let ip2 = i(vprobe)
  let tloop = -1/(1-1/(2*({$first}.ip1*vb2-{$first}.vb1*ip2)+{$first}.vb1+ip2))
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)

  * Start from figures that fail, because a meas that finds no crossing keeps the old value.
  let ugf = -1
  let phu = -180
  meas ac ugf when tdb=0 fall=last
  meas ac phu find tph when tdb=0 fall=last
  if ugf le 0
    set opok = 0
  end
  let ugf_mhz = ugf/1e6
  let pm = 180 + phu
  if pm > 180
    let pm = pm - 360
  end
  echo "{$state}_ugf_mhz = $&ugf_mhz"
  echo "{$state}_pm_deg = $&pm"
  if pm < $worst
    set worst = "$&pm"
    set worst_ugf = "$&ugf_mhz"
  end
end

if $opok = 1
  echo "ugf_mhz = $worst_ugf"
  echo "pm_deg = $worst"
else
  echo "operating point off target, no phase margin reported"
end
.endc

.end
