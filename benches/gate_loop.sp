* yelmon gate-line driver loop gain

.param cpd=2p

* supplies; the photodiode returns to its own source
vdd vdd 0 {vdd}
vpd vpd 0 {vdd}

* reference current drawn out of IREF, with its source's shunt
viref iref irefs 0
iref irefs 0 12.5u
rirefs irefs 0 1g
cirefs irefs 0 1p

* photodiode model, its capacitance a deck parameter
ipd vpd iin 20u
cpd iin vpd {cpd}

* mode pins low through 50 Ohm, so the input reaches the mirror through the swap switch
vtest test_drv 0 0
rtest test_drv test 50
vtsel tsel_drv 0 0
rtsel tsel_drv tsel 50

* DAC held on the dump node
vdacon dacon_drv 0 0
rdacon dacon_drv dacon 50
vdaconb daconb_drv 0 {vdd}
rdaconb daconb_drv daconb 50

* OTA bias outputs into diodes like the OTAs' own: OTA1's 5/1, OTA2's 8/2
xib1 ib1 ib1 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xib2a ib2 ib2 0 0 sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* the top level's estimated wire loads on the mirror's nets
xw_iin iin_int 0 cparasitic c=40f
xw_vbp vbp 0 cparasitic c=80f
xw_vbpc vbpc 0 cparasitic c=60f

* SUM held at VCM1, standing in for the first integrator's virtual ground
esum sum 0 vcm1 0 1

* blocks, with IGATE split at the probe
xtestsrc vdd 0 iin iin_int test tsel vbp vbpc mi_x yelmon_testsrc
xcore vdd 0 iref vbp vbpc vbnc iin_int igate mi_x mo_x mo_g steer sum yelmon_core
* first guess of the operating point on the core's high-impedance nodes; without it ngspice's gmin
* stepping failed on some mismatch samples of the extracted core
.nodeset v(iin_int)={0.44*vdd} v(igate)={0.2*vdd} v(vbp)={1.79*vdd-1.63} v(iref)={1.79*vdd-1.63} v(vbpb)={vdd-0.68} v(vbpc)={vdd-0.98}
xsupport vdd 0 vbp vbnc iin_int igs mi_x mo_x mo_g steer sum 0 dacon daconb hold hold vbpb yelmon_support
xbias vdd 0 vbpb vbpc ib1 ib2 vcm1 vcm2 yelmon_bias

* Tian probe between the support cell's output and the core
vprobe igate igs dc 0 ac 1
iprobe 0 igate dc 0 ac 0

.control
set num_threads=1
set worst = 1000
set opok = 1
* Near 0 uA the mirror still carries the 25 uA pedestal, but the follower's current shaping is
* strongest there, so the bottom of the range is swept as well.
foreach iin 0 5u 20u 100u 200u
  alter ipd dc = $iin
  alter vprobe acmag = 1
  alter iprobe acmag = 0

  * check the operating point: SUM current within 2% of (Iin + 25 uA)/8
  op
  let iin_a = $iin
  let iout_ua = -1e6*i(esum)
  let ideal_ua = 1e6*(iin_a + 25u)/8
  let sum_err_pct = 100*(iout_ua - ideal_ua)/ideal_ua
  let probe_na = 1e9*i(vprobe)
  echo "at $iin: sum_current_ua = $&iout_ua, sum_err_pct = $&sum_err_pct, probe_na = $&probe_na, in_v = $&v(iin_int), gate_v = $&v(igate)"
  if abs(sum_err_pct) gt 2
    set opok = 0
  end

  * loop gain by Tian's method
  ac dec 40 10 1g
  set first = $curplot
  let vb1 = v(igate)
  let ip1 = i(vprobe)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 10 1g
  let vb2 = v(igate)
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
  echo "at $iin: ugf_khz = $&ugf_khz, low_gain_db = $&gain_low, pm = $&pm"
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
