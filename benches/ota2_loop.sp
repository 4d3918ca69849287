* yelmon second integrator loop gain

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

* DAC held on the dump node, logic through 50 Ohm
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

* DAC average at half scale
ibal 0 sum 15.625u

* blocks
xcore vdd 0 iref vbp vbpc vbnc iin_int igate mi_x mo_x mo_g steer sum yelmon_core
* first guess of the operating point on the core's high-impedance nodes; without it ngspice's gmin
* stepping failed on some mismatch samples of the extracted core
.nodeset v(iin_int)={0.44*vdd} v(igate)={0.2*vdd} v(vbp)={0.45*vdd}
xsupport vdd 0 vbp vbnc iin_int igate mi_x mo_x mo_g steer sum 0 dacon daconb hold hold yelmon_support
xbias vdd 0 vbp vbpc ib1 ib2 vcm1 vcm2 yelmon_bias
xota1 vdd 0 vcm1 sum out1 ib1 yelmon_ota1
xfilter sum out1 s2 out2 rst rstb vdd 0 yelmon_loopfilter
xota2 vdd 0 vcm2 s2 o2x ib2 yelmon_ota2
xlatch vdd 0 vcm2 out2 clks rst q qb yelmon_latch

* wire loads as on the top level
xw_sum sum 0 cparasitic c=40f
xw_out1 out1 0 cparasitic c=30f
xw_out2 out2 0 cparasitic c=20f
xw_vcm1 vcm1 0 cparasitic c=30f
xw_vcm2 vcm2 0 cparasitic c=40f

* Tian probe between OTA2 and OUT2
vprobe out2 o2x dc 0 ac 1
iprobe 0 out2 dc 0 ac 0

* DC servos, bench only
* Each integrator is closed at DC through a 1 GH choke from a level-shifted copy of its output,
* so OUT1 and OUT2 sit at VCM2 and the chokes are open above a few Hz.
esv1 sv1 vcm1 out1 vcm2 1
lsv1 sv1 sum 1g
esv2 sv2 vcm2 out2 vcm2 1
lsv2 sv2 s2 1g
.nodeset v(sum)={0.35*vdd} v(out1)={0.45*vdd} v(o2x)={0.45*vdd} v(s2)={0.45*vdd} v(out2)={0.45*vdd}

.control
set num_threads=1

* check the operating point
op
let sum_err_mv = 1000*(v(sum)-v(vcm1))
let out1_err_mv = 1000*(v(out1)-v(vcm2))
let s2_err_mv = 1000*(v(s2)-v(vcm2))
let out2_err_mv = 1000*(v(out2)-v(vcm2))
let iref_ua = 1e6*i(viref)
let servo2_ua = 1e6*i(lsv2)
let vcm1_v = v(vcm1)
let vcm2_v = v(vcm2)
echo "iref_ua = $&iref_ua"
echo "vcm1_v = $&vcm1_v"
echo "vcm2_v = $&vcm2_v"
echo "servo2_ua = $&servo2_ua"
echo "sum_err_mv = $&sum_err_mv"
echo "out1_err_mv = $&out1_err_mv"
echo "s2_err_mv = $&s2_err_mv"
echo "out2_err_mv = $&out2_err_mv"
set opok = 0
if abs(s2_err_mv) lt 5
  if abs(out2_err_mv) lt 10
    set opok = 1
  end
end

* loop gain by Tian's method
ac dec 40 1k 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10g
let vb1 = ac1.v(out2)
let ip1 = ac1.i(vprobe)
let vb2 = ac2.v(out2)
let ip2 = ac2.i(vprobe)
let tloop = -1/(1-1/(2*(ip1*vb2-vb1*ip2)+vb1+ip2))
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac ugf when tdb=0 fall=last
meas ac phu find tph when tdb=0 fall=last
meas ac peak_db max tdb
let ugf_mhz = ugf/1e6
let pm = 180 + phu
echo "ugf_mhz = $&ugf_mhz"
if $opok = 1
  echo "pm_deg = $&pm"
else
  echo "operating point off target, no phase margin reported"
end
.endc

.end
