* yelmon input path: sink line, test currents, SUM conductance and mirror pole

.include header.spice
.include cells.spice

* supplies; the photodiode returns to its own source
vdd vdd 0 {vdd}
vpd vpd 0 {vdd}

* reference current drawn out of IREF, with its source's shunt
viref iref irefs 0
iref irefs 0 12.5u
rirefs irefs 0 1g
cirefs irefs 0 1p

* photodiode model
ipd vpd iin dc 100u ac 1
cpd iin vpd 2p

* mode pins through 50 Ohm, normal mode to start
vtest test_drv 0 0
rtest test_drv test 50
vtsel tsel_drv 0 0
rtsel tsel_drv tsel 50

* DAC held on the dump node through 50 Ohm
vdacon dacon_drv 0 0
rdacon dacon_drv dacon 50
vdaconb daconb_drv 0 {vdd}
rdaconb daconb_drv daconb 50

* blocks
xtestsrc vdd 0 iin iin_int test tsel vbp vbpc mi_x yelmon_testsrc
xcore vdd 0 iref vbp vbpc vbnc iin_int igate mi_x mo_x mo_g steer sum yelmon_core
* first guess of the operating point on the core's high-impedance nodes
.nodeset v(iin_int)={0.44*vdd} v(igate)={0.2*vdd} v(vbp)={1.79*vdd-1.63} v(iref)={1.79*vdd-1.63} v(vbpb)={vdd-0.68} v(vbpc)={vdd-0.98}
xsupport vdd 0 vbp vbnc iin_int igate mi_x mo_x mo_g steer sum 0 dacon daconb hold hold vbpb yelmon_support
xbias vdd 0 vbpb vbpc ib1 ib2 vcm1 vcm2 yelmon_bias

* the OTAs' own bias diodes
xib1 ib1 ib1 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xib2 ib2 ib2 0 0 sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* wire loads as on the top level
xw_sum sum 0 cparasitic c=40f
xw_iin iin_int 0 cparasitic c=40f
xw_vbp vbp 0 cparasitic c=80f
xw_vbpc vbpc 0 cparasitic c=60f
xw_vcm1 vcm1 0 cparasitic c=30f
xw_vcm2 vcm2 0 cparasitic c=40f
xw_dacon dacon 0 cparasitic c=30f
xw_daconb daconb 0 cparasitic c=30f

* SUM held at VCM1 by the bench, standing in for the first integrator's virtual ground
* i(vsum) is the current that the circuit takes out of SUM.
esum sumx 0 vcm1 0 1
vsum sumx sum dc 0

.control
set num_threads=1

* read the operating point at 100 uA
op
let vdd_v = v(vdd)
let vcm1_v = v(vcm1)
let vcm2_v = v(vcm2)
let iref_a = i(viref)
print vdd_v vcm1_v vcm2_v iref_a
set vdd_text = "$&vdd_v"

* read the sink current at each input in normal mode
alter ipd dc = 0
op
let sink_0u_a = i(vsum)
print sink_0u_a
alter ipd dc = 20u
op
let sink_20u_a = i(vsum)
print sink_20u_a
set sink20_plot = $curplot
alter ipd dc = 100u
op
let sink_100u_a = i(vsum)
print sink_100u_a
alter ipd dc = 180u
op
let sink_180u_a = i(vsum)
print sink_180u_a

* move SUM 10 mV either side of VCM1 at 100 uA
alter ipd dc = 100u
alter vsum dc = -10m
op
let sink_up_a = i(vsum)
let sum_up_v = v(sum)
print sink_up_a sum_up_v
set up_plot = $curplot
alter vsum dc = 10m
op
let sink_down_a = i(vsum)
let sum_down_v = v(sum)
print sink_down_a sum_down_v
let sum_conductance_s = ({$up_plot}.sink_up_a - sink_down_a)/({$up_plot}.sum_up_v - sum_down_v)
print sum_conductance_s
alter vsum dc = 0

* read the steady DAC current in normal mode at 20 uA, DAC on SUM
alter ipd dc = 20u
alter vdacon dc = $vdd_text
alter vdaconb dc = 0
op
let dac_normal_a = {$sink20_plot}.sink_20u_a - i(vsum)
print dac_normal_a

* switch to test mode, the photocurrent off as the pin shunt takes it
* The test units load VBP in test mode alone, so the DAC current is read in each mode as well.
alter ipd dc = 0
alter vtest dc = $vdd_text
op
let dac_on_a = i(vsum)
set test_on_plot = $curplot
alter vdacon dc = 0
alter vdaconb dc = $vdd_text
op
let sink_test_low_a = i(vsum)
let dac_test_low_a = sink_test_low_a - {$test_on_plot}.dac_on_a
print sink_test_low_a dac_test_low_a
alter vtsel dc = $vdd_text
op
let sink_test_high_a = i(vsum)
set test_high_plot = $curplot
print sink_test_high_a
alter vdacon dc = $vdd_text
alter vdaconb dc = 0
op
let dac_test_high_a = {$test_high_plot}.sink_test_high_a - i(vsum)
print dac_test_high_a
alter vdacon dc = 0
alter vdaconb dc = $vdd_text

* sweep the sunk current against an AC input current at 100 uA, normal mode
alter vtest dc = 0
alter vtsel dc = 0
alter ipd dc = 100u
ac dec 20 1k 1g
let sink_mag = mag(i(vsum))
set wr_singlescale
set wr_vecnames
wrdata mirror_ac.txt sink_mag
let mirror_ac_points = length(sink_mag)
print mirror_ac_points
let input_done = 1
print input_done
.endc

.end
