* yelmon DAC charge per pulse into SUM with the first integrator in place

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

* photodiode model at half scale
ipd vpd iin 100u
cpd iin vpd 2p

* mode pins, reset and Q through 50 Ohm
vtest test_drv 0 0
rtest test_drv test 50
vtsel tsel_drv 0 0
rtsel tsel_drv tsel 50
vrst rst_drv 0 0
rrst rst_drv rst 50
* Q high for every other clock, changing 35 ns into the clock before the one it steers
vq q_drv 0 pulse(0 {vdd} 35n 100p 100p 49.9n 100n)
rq q_drv q 50

* clock, 50 ns with 100 ps edges, high for 25 ns between the 50% points
vclk clk_drv 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclk clk_drv clk 50

* blocks; the bench drives Q, so the latch's decision goes to its own nets
xtestsrc vdd 0 iin iin_int test tsel vbp vbpc mi_x yelmon_testsrc
xcore vdd 0 iref vbp vbpc vbnc iin_int igate mi_x mo_x mo_g steer sum yelmon_core
* first guess of the operating point on the core's high-impedance nodes
.nodeset v(iin_int)={0.44*vdd} v(igate)={0.2*vdd} v(vbp)={1.79*vdd-1.63} v(iref)={1.79*vdd-1.63} v(vbpb)={vdd-0.68} v(vbpc)={vdd-0.98}
* current probe into SUM from the steering pair
vdac sum sum_dac 0
xsupport vdd 0 vbp vbnc iin_int igate mi_x mo_x mo_g steer sum_dac 0 dacon daconb hold hold vbpb yelmon_support
xbias vdd 0 vbpb vbpc ib1 ib2 vcm1 vcm2 yelmon_bias
xota1 vdd 0 vcm1 sum out1 ib1 yelmon_ota1
xfilter sum out1 s2 out2 rst rstb vdd 0 yelmon_loopfilter
xota2 vdd 0 vcm2 s2 out2 ib2 yelmon_ota2
xlatch vdd 0 vcm2 out2 clks rst ql qbl yelmon_latch
xrzdrv vdd 0 clk rst q clks dacon daconb bit rstb yelmon_rzdrv

* wire loads as on the top level
xw_sum sum 0 cparasitic c=40f
xw_iin iin_int 0 cparasitic c=40f
xw_vbp vbp 0 cparasitic c=80f
xw_vbpc vbpc 0 cparasitic c=60f
xw_out1 out1 0 cparasitic c=30f
xw_out2 out2 0 cparasitic c=20f
xw_vcm1 vcm1 0 cparasitic c=30f
xw_vcm2 vcm2 0 cparasitic c=40f
xw_clk clk 0 cparasitic c=20f
xw_clks clks 0 cparasitic c=20f
xw_dacon dacon 0 cparasitic c=30f
xw_daconb daconb 0 cparasitic c=30f
xw_q q 0 cparasitic c=10f
xw_rst rst 0 cparasitic c=40f
xw_rstb rstb 0 cparasitic c=40f
xw_bit bit 0 cparasitic c=25f
xw_ql ql 0 cparasitic c=10f

* DC servos, bench only
* Each integrator is closed at DC through a choke, so the operating point is the running one, and
* in the transient the chokes keep their DC currents. They are 1 MH, because with 1 GH the
* transient stopped at its first time point at slow (time step too small at IREF).
esv1 sv1 0 vol='v(vcm1) + v(out1) - v(vcm2)'
lsv1 sv1 sum 1meg
esv2 sv2 0 vol='v(out2)'
lsv2 sv2 s2 1meg

* DAC average at half scale, bench only, in place of the pulses until the first one
* It keeps the first choke's current near zero, so that the pulses at a density of one half
* balance the sink in the transient.
ibal 0 sum pwl(0 15.625u 40n 15.625u 40.1n 0)
.nodeset v(sum)={0.35*vdd} v(out1)={0.45*vdd} v(s2)={0.45*vdd}
+ v(out2)={0.45*vdd}

.control
set num_threads=1
save v(clk) v(sum) v(vcm1) v(out1) i(vdac)
tran 1n 700n

* find the charge of the four pulses from 300 to 700 ns, and SUM against VCM1 over them
meas tran q_window integ i(vdac) from=300n to=700n
meas tran sum_mean avg v(sum) from=300n to=700n
meas tran vcm1_mean avg v(vcm1) from=300n to=700n
meas tran sum_low min v(sum) from=300n to=700n
meas tran sum_high max v(sum) from=300n to=700n
let dac_charge_loop_c = -q_window/4
let sum_offset_v = sum_mean - vcm1_mean
let sum_swing_v = sum_high - sum_low
print dac_charge_loop_c sum_offset_v sum_swing_v

* find the charge that reaches SUM and C1 from the falling clock to the next rising one, three
* clocks after a pulse (falls at 375, 475 and 575 ns) against three after none (425, 525 and 625 ns)
* The span starts at CLK rather than at the strobe, because the model decides at CLK's edge.
let across_c1 = v(sum) - v(out1)
let half = 0.5*vecmax(v(clk))
let late_sum_pulse = 0
let late_sum_none = 0
let late_c1_pulse = 0
let late_c1_none = 0
let k = 0
repeat 3
  let fall_pulse = 8 + 2*k
  let fall_none = 9 + 2*k
  let stop_pulse = 400n + 100n*k
  let stop_none = 450n + 100n*k
  meas tran strobe_pulse when v(clk)=$&half fall=$&fall_pulse
  meas tran strobe_none when v(clk)=$&half fall=$&fall_none
  meas tran q_sum_pulse integ i(vdac) from=$&strobe_pulse to=$&stop_pulse
  meas tran q_sum_none integ i(vdac) from=$&strobe_none to=$&stop_none
  meas tran c1_pulse_start find across_c1 at=$&strobe_pulse
  meas tran c1_pulse_stop find across_c1 at=$&stop_pulse
  meas tran c1_none_start find across_c1 at=$&strobe_none
  meas tran c1_none_stop find across_c1 at=$&stop_none
  let late_sum_pulse = late_sum_pulse + q_sum_pulse
  let late_sum_none = late_sum_none + q_sum_none
  let late_c1_pulse = late_c1_pulse + c1_pulse_stop - c1_pulse_start
  let late_c1_none = late_c1_none + c1_none_stop - c1_none_start
  let k = k + 1
end
let late_sum_loop_c = (late_sum_none - late_sum_pulse)/3
let late_c1_loop_v = (late_c1_pulse - late_c1_none)/3
print late_sum_loop_c late_c1_loop_v
let dac_loop_done = 1
print dac_loop_done
.endc

.end
