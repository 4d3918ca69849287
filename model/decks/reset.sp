* yelmon reset state: OUT1 held by the reset switch at each input current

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
ipd vpd iin dc 20u
cpd iin vpd 2p

* mode pins through 50 Ohm, normal mode
vtest test_drv 0 0
rtest test_drv test 50
vtsel tsel_drv 0 0
rtsel tsel_drv tsel 50

* reset held, DAC on the dump node and the strobe low, as the clock driver holds them in reset
vrst rst_drv 0 {vdd}
rrst rst_drv rst 50
vrstb rstb_drv 0 0
rrstb rstb_drv rstb 50
vdacon dacon_drv 0 0
rdacon dacon_drv dacon 50
vdaconb daconb_drv 0 {vdd}
rdaconb daconb_drv daconb 50
vclks clks_drv 0 0
rclks clks_drv clks 50

* blocks
xtestsrc vdd 0 iin iin_int test tsel vbp vbpc mi_x yelmon_testsrc
xcore vdd 0 iref vbp vbpc vbnc iin_int igate mi_x mo_x mo_g steer sum yelmon_core
* first guess of the operating point on the core's high-impedance nodes
.nodeset v(iin_int)={0.44*vdd} v(igate)={0.2*vdd} v(vbp)={1.79*vdd-1.63} v(iref)={1.79*vdd-1.63} v(vbpb)={vdd-0.68} v(vbpc)={vdd-0.98}
xsupport vdd 0 vbp vbnc iin_int igate mi_x mo_x mo_g steer sum 0 dacon daconb hold hold vbpb yelmon_support
xbias vdd 0 vbpb vbpc ib1 ib2 vcm1 vcm2 yelmon_bias
xota1 vdd 0 vcm1 sum out1 ib1 yelmon_ota1
xfilter sum out1 s2 out2 rst rstb vdd 0 yelmon_loopfilter
xota2 vdd 0 vcm2 s2 out2 ib2 yelmon_ota2
xlatch vdd 0 vcm2 out2 clks rst ql qbl yelmon_latch

* wire loads as on the top level
xw_sum sum 0 cparasitic c=40f
xw_iin iin_int 0 cparasitic c=40f
xw_vbp vbp 0 cparasitic c=80f
xw_vbpc vbpc 0 cparasitic c=60f
xw_out1 out1 0 cparasitic c=30f
xw_out2 out2 0 cparasitic c=20f
xw_vcm1 vcm1 0 cparasitic c=30f
xw_vcm2 vcm2 0 cparasitic c=40f

.control
set num_threads=1

* read OUT1 above VCM1 at each input current
op
let reset_20u_v = v(out1) - v(vcm1)
print reset_20u_v
alter ipd dc = 100u
op
let reset_100u_v = v(out1) - v(vcm1)
print reset_100u_v
alter ipd dc = 180u
op
let reset_180u_v = v(out1) - v(vcm1)
let reset_sum_error_v = v(sum) - v(vcm1)
print reset_180u_v reset_sum_error_v
echo "reset_done = 1"
.endc

.end
