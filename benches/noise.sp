* yelmon input-referred noise of the front end

.param level=0.5

vdd vdd 0 {vdd}

* reference current drawn out of IREF
viref iref irefs dc 0
iiref irefs 0 12.5u
riref irefs 0 1g
ciref irefs 0 1p

* photodiode at half scale, on its own supply, through the swap switch
vpd pdsup 0 {vdd}
ipd pdsup iin dc {level*200u} ac 1
cpd iin pdsup 2p

* normal mode
vtest testsource 0 0
rtest testsource test 50
vtsel tselsource 0 0
rtsel tselsource tsel 50

* DAC steering held through 50 Ohm; the control section moves it onto SUM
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

* blocks
xtestsrc vdd 0 iin iin_int test tsel vbp vbpc mi_x yelmon_testsrc
xcore vdd 0 iref vbp vbpc vbnc iin_int igate mi_x mo_x mo_g steer sum yelmon_core
* first guess of the operating point on the core's high-impedance nodes; without it ngspice's gmin
* stepping failed on some mismatch samples of the extracted core
.nodeset v(iin_int)={0.44*vdd} v(igate)={0.2*vdd} v(vbp)={1.79*vdd-1.63} v(iref)={1.79*vdd-1.63} v(vbpb)={vdd-0.68} v(vbpc)={vdd-0.98}
xsupport vdd 0 vbp vbnc iin_int igate mi_x mo_x mo_g steer sum 0 dacon daconb hold hold vbpb yelmon_support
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

* DC servos, bench only
* Each integrator is closed at DC through a 1 GH choke from a level-shifted copy of its output, so
* the operating point is the running one. At 150 Hz the choke's admittance is 1/13000 of C1's.
* The copies are referred to ground, because the DC imbalance at SUM (up to 47 uA with the DAC on
* SUM) would otherwise be drawn from the VCM taps.
esv1 sv1 0 vol='v(vcm1) + v(out1) - v(vcm2)'
lsv1 sv1 sum 1g
esv2 sv2 0 vol='v(vcm2) + v(out2) - v(vcm2)'
lsv2 sv2 s2 1g
.nodeset v(sum)={0.35*vdd} v(out1)={0.45*vdd} v(s2)={0.45*vdd} v(out2)={0.45*vdd}

.control
set num_threads=1

* DAC on the dump node
op
let vddv = v(vdd)
let sum_err_mv = 1000*(v(sum)-v(vcm1))
let iref_ua = 1e6*i(viref)
echo "iref_ua = $&iref_ua"
echo "sum_err_dump_mv = $&sum_err_mv"
noise v(out1) ipd dec 20 150 39k
setplot noise1
let dump_low = inoise_spectrum[0]
let dump_high = inoise_spectrum[length(inoise_spectrum)-1]
setplot noise2
let dump_total = inoise_total

* DAC on SUM, the whole time
alter vdacon dc = $&op1.vddv
alter vdaconb dc = 0
op
let sum_err_mv = 1000*(v(sum)-v(vcm1))
echo "sum_err_sum_mv = $&sum_err_mv"
noise v(out1) ipd dec 20 150 39k
setplot noise3
let sum_low = inoise_spectrum[0]
let sum_high = inoise_spectrum[length(inoise_spectrum)-1]
setplot noise4
let sum_total = inoise_total

* weight the DAC's share by its on-time at mid-scale
let dac_share = noise4.sum_total^2 - noise2.dump_total^2
let weighted = sqrt(noise2.dump_total^2 + 0.25*dac_share)
let noise_na = 1e9*weighted
let dump_na = 1e9*noise2.dump_total
let sum_na = 1e9*noise4.sum_total
let density = 1e12*noise1.dump_low
echo "dump_150hz_pa = $&density"
let density = 1e12*noise1.dump_high
echo "dump_39khz_pa = $&density"
let density = 1e12*noise3.sum_low
echo "dac_on_150hz_pa = $&density"
let density = 1e12*noise3.sum_high
echo "dac_on_39khz_pa = $&density"
echo "dump_na = $&dump_na"
echo "dac_on_na = $&sum_na"
echo "inband_na = $&noise_na"
.endc

.end
