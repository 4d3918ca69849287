* yelmon DAC charge per pulse through the clock and steering drive

.include header.spice
.include cells.spice

* supply, reference current and photodiode
vdd vdd 0 {vdd}
viref iref irefs 0
iref irefs 0 12.5u
rirefs irefs 0 1G
cirefs irefs 0 1p
vpd vpd 0 {vdd}
ipd vpd iin 100u
cpd iin vpd 2p

* clock through 50 Ohm, 100 ps edges and 25 ns high
* Q is low for the clocks up to 300 ns and high after, so SUM sees no pulses, then one pulse a clock.
vclk clk_drv 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclk clk_drv clk 50
vrst rst_drv 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
rrst rst_drv rst 50
vq q_drv 0 pwl(0 0 285n 0 285.1n {vdd})
rq q_drv q 50

* devices under test
xcore vdd 0 iref vbp vbpc vbnc iin igate mi_x mo_x mo_g steer sum yelmon_core
* first guess of the operating point on the core's high-impedance nodes; without it ngspice's gmin
* stepping failed on some mismatch samples of the extracted core
.nodeset v(iin)={0.44*vdd} v(igate)={0.2*vdd} v(vbp)={1.79*vdd-1.63} v(iref)={1.79*vdd-1.63} v(vbpb)={vdd-0.68} v(vbpc)={vdd-0.98}
xsupport vdd 0 vbp vbnc iin igate mi_x mo_x mo_g steer sum 0 dacon daconb hold hold vbpb yelmon_support
xbias vdd 0 vbpb vbpc ib1 ib2 vcm1 vcm2 yelmon_bias
xrzdrv vdd 0 clk rst q clks dacon daconb bit rstb yelmon_rzdrv

* the OTAs' own bias diodes
xib1 ib1 ib1 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xib2 ib2 ib2 0 0 sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* the latch loads the strobe, its inputs at VCM2 and its outputs on their own nets
xlatch vdd 0 vcm2 vcm2 clks rst ql qbl yelmon_latch
xw_ql ql 0 cparasitic c=10f

* estimated wire loads and the latch's strobe input
xw_sum sum 0 cparasitic c=40f
xw_dacon dacon 0 cparasitic c=30f
xw_daconb daconb 0 cparasitic c=30f
xw_clk clk 0 cparasitic c=20f
xw_clks clks 0 cparasitic c=20f
xw_q q 0 cparasitic c=10f
xw_rst rst 0 cparasitic c=40f
xw_bit bit 0 cparasitic c=25f
xw_rstb rstb 0 cparasitic c=40f
xw_vcm1 vcm1 0 cparasitic c=30f
xw_vcm2 vcm2 0 cparasitic c=40f
xw_vbp vbp 0 cparasitic c=80f
xw_vbpc vbpc 0 cparasitic c=60f
xw_iin iin 0 cparasitic c=40f

* SUM held at VCM1 by the bench, standing in for the first integrator's virtual ground
esum sumx 0 vcm1 0 1
vsum sumx sum 0

.tran 0.1n 600n 0 {maxstep}
.param maxstep=20p

.control
set num_threads=1
save v(clk) v(clks) i(vsum)
run

* find the charge of one pulse from four clocks with pulses against four without
meas tran q_none integ i(vsum) from=100n to=300n
meas tran q_pulses integ i(vsum) from=400n to=600n
let dac_charge_c = (q_none - q_pulses)/4

* find the charge that reaches SUM from the strobe to the next rising clock, three clocks with
* pulses against three without
* The strobe CLKS rises as CLK falls, so rise 3 is the strobe at 125 ns and rise 9 the one at 425 ns.
let strobe_level = 0.5*vecmax(v(clks))
let late_none = 0
let late_pulses = 0
let k = 0
repeat 3
  let rise_none = 3 + k
  let rise_pulses = 9 + k
  let stop_none = 150n + 50n*k
  let stop_pulses = 450n + 50n*k
  meas tran strobe_none when v(clks)=$&strobe_level rise=$&rise_none
  meas tran strobe_pulses when v(clks)=$&strobe_level rise=$&rise_pulses
  meas tran q_late_none integ i(vsum) from=$&strobe_none to=$&stop_none
  meas tran q_late_pulses integ i(vsum) from=$&strobe_pulses to=$&stop_pulses
  let late_none = late_none + q_late_none
  let late_pulses = late_pulses + q_late_pulses
  let k = k + 1
end
let dac_late_charge_c = (late_none - late_pulses)/3
let strobe_delay_s = strobe_pulses - (425n + 50n*(k - 1))

* find the clock high time at the pin
let half = 0.5*vecmax(v(clk))
meas tran high_time_s trig v(clk) val=$&half rise=9 targ v(clk) val=$&half fall=9
print dac_charge_c high_time_s dac_late_charge_c strobe_delay_s
let dac_done = 1
print dac_done
.endc
.end
