* yelmon DAC charge per pulse against the steady DAC current
.include spice/yelmon_rzdrv.spice
.include spice/yelmon_core.spice
.include spice/yelmon_support.spice
.include spice/yelmon_bias.spice

* supply, reference current and photodiode
vdd vdd 0 {vdd}
viref iref irefs 0
iref irefs 0 12.5u
rirefs irefs 0 1G
cirefs irefs 0 1p
vpd vpd 0 {vdd}
ipd vpd iin 100u
cpd iin vpd 2p

* clock through 50 Ohm, 100 ps edges and 25 ns high, held high from 1000 ns
* Q is low for the clocks up to 500 ns and high after, so SUM sees no pulses, then one pulse a
* clock, then the DAC current without a break.
vclk clk_drv 0 pwl(0 0
+ 50n 0 50.1n {vdd} 75n {vdd} 75.1n 0 100n 0 100.1n {vdd} 125n {vdd} 125.1n 0
+ 150n 0 150.1n {vdd} 175n {vdd} 175.1n 0 200n 0 200.1n {vdd} 225n {vdd} 225.1n 0
+ 250n 0 250.1n {vdd} 275n {vdd} 275.1n 0 300n 0 300.1n {vdd} 325n {vdd} 325.1n 0
+ 350n 0 350.1n {vdd} 375n {vdd} 375.1n 0 400n 0 400.1n {vdd} 425n {vdd} 425.1n 0
+ 450n 0 450.1n {vdd} 475n {vdd} 475.1n 0 500n 0 500.1n {vdd} 525n {vdd} 525.1n 0
+ 550n 0 550.1n {vdd} 575n {vdd} 575.1n 0 600n 0 600.1n {vdd} 625n {vdd} 625.1n 0
+ 650n 0 650.1n {vdd} 675n {vdd} 675.1n 0 700n 0 700.1n {vdd} 725n {vdd} 725.1n 0
+ 750n 0 750.1n {vdd} 775n {vdd} 775.1n 0 800n 0 800.1n {vdd} 825n {vdd} 825.1n 0
+ 850n 0 850.1n {vdd} 875n {vdd} 875.1n 0 900n 0 900.1n {vdd} 925n {vdd} 925.1n 0
+ 950n 0 950.1n {vdd} 975n {vdd} 975.1n 0 1000n 0 1000.1n {vdd})
rclk clk_drv clk 50
vrst rst_drv 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
rrst rst_drv rst 50
vq q_drv 0 pwl(0 0 485n 0 485.1n {vdd})
rq q_drv q 50

* devices under test
xcore vdd 0 iref vbp vbpc vbnc iin igate mi_x mo_x mo_g steer sum yelmon_core
* first guess of the operating point on the core's high-impedance nodes; without it ngspice's gmin
* stepping failed on some mismatch samples of the extracted core
.nodeset v(iin)={0.44*vdd} v(igate)={0.2*vdd} v(vbp)={1.79*vdd-1.63} v(iref)={1.79*vdd-1.63} v(vbpb)={vdd-0.68} v(vbpc)={vdd-0.98}
xsupport vdd 0 vbp vbnc iin igate mi_x mo_x mo_g steer sum 0 dacon daconb hold hold vbpb yelmon_support
xbias vdd 0 vbpb vbpc ib1 ib2 vcm1 vcm2 yelmon_bias
xrzdrv vdd 0 clk rst q clks dacon daconb bit rstb yelmon_rzdrv

* OTA bias loads
xib1 ib1 ib1 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xib2 ib2 ib2 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* estimated wire loads and the latch's strobe input
xw_sum sum 0 cparasitic c=40f
xw_dacon dacon 0 cparasitic c=30f
xw_daconb daconb 0 cparasitic c=30f
xw_clk clk 0 cparasitic c=20f
xw_clks clks 0 cparasitic c=30f
xw_bit bit 0 cparasitic c=25f
xw_rstb rstb 0 cparasitic c=50f

* SUM held at VCM1 by the bench, standing in for the first integrator's virtual ground
esum sumx 0 vcm1 0 1
vsum sumx sum 0

.tran 0.1n 1150n 0 20p

.control
set num_threads=1
save v(clk) v(steer) i(vsum)
run

* find the charge of one pulse from four clocks with pulses against four without
meas tran q_none integ i(vsum) from=200n to=400n
meas tran q_pulses integ i(vsum) from=600n to=800n
let pulse_fc = 1e15*(q_none - q_pulses)/4

* find the steady DAC current from the held clock, less the mirror's current without pulses
meas tran i_held avg i(vsum) from=1050n to=1150n
let dac_ua = 1e6*(q_none/200n - i_held)

* find the clock high time at the pin
let vh = 0.5*vecmax(v(clk))
meas tran t_high trig v(clk) val=$&vh rise=13 targ v(clk) val=$&vh fall=13

* compare the pulse with the steady current for the clock high time
let charge_error_pct = 100*(pulse_fc/(dac_ua*1e-6*t_high*1e15) - 1)

* read the steering node in the dump state and with a pulse on
meas tran steer_dump_v find v(steer) at=649.5n
meas tran steer_pulse_v find v(steer) at=674.5n
let steer_step_mv = 1e3*(steer_pulse_v - steer_dump_v)
let t_high_ns = 1e9*t_high

echo "pulse_fc = $&pulse_fc"
echo "dac_ua = $&dac_ua"
echo "t_high_ns = $&t_high_ns"
echo "charge_error_pct = $&charge_error_pct"
echo "steer_dump_v = $&steer_dump_v"
echo "steer_step_mv = $&steer_step_mv"
.endc
.end
