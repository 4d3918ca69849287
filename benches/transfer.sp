* yelmon transfer: gain and offset from the mirror, pedestal and DAC charge

* supplies; the photodiode returns to its own source
vdd VDD 0 {vdd}
vpd VPD 0 {vdd}

* reference current drawn out of IREF, with its source's shunt
viref IREF irefs 0
iref irefs 0 12.5u
rirefs irefs 0 1G
cirefs irefs 0 1p

* photodiode model
ipd VPD IIN 20u
cpd IIN VPD 2p

* mode pins through 50 Ohm
vtest test_drv 0 0
rtest test_drv TEST 50
vtsel tsel_drv 0 0
rtsel tsel_drv TSEL 50

* clock, 50 ns with 100 ps edges, high for 25 ns between the 50% points
vclk clk_drv 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclk clk_drv CLK 50
vrst rst_drv 0 0
rrst rst_drv RST 50

* bit held 1 for the first nine clocks, then 0; it changes in the low half of the clock at 400 ns
vq q_drv 0 pwl(0 {vdd} 435n {vdd} 435.1n 0)
rq q_drv Q 50

* next-stage loads of the DAC driver
xw_clks CLKS 0 cparasitic c=20f
xw_bit BIT 0 cparasitic c=25f
xw_rstb RSTB 0 cparasitic c=40f

* the top level's estimated wire loads on the nets that this bench keeps
xw_iin IIN_INT 0 cparasitic c=40f
xw_vbp VBP 0 cparasitic c=80f
xw_vbpc VBPC 0 cparasitic c=60f
xw_vcm1 VCM1 0 cparasitic c=30f
xw_vcm2 VCM2 0 cparasitic c=40f
xw_clk CLK 0 cparasitic c=20f
xw_dacon DACON 0 cparasitic c=30f
xw_daconb DACONB 0 cparasitic c=30f
xw_q Q 0 cparasitic c=10f
xw_rst RST 0 cparasitic c=40f

* OTA bias outputs into diodes like the OTAs' own: OTA1's 5/1, OTA2's two 8/2
xib1 IB1 IB1 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xib2a IB2 IB2 0 0 sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xib2b IB2 IB2 0 0 sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* SUM held at VCM1, standing in for the first integrator's virtual ground
esum SUM 0 VCM1 0 1

xtestsrc VDD 0 IIN IIN_INT TEST TSEL VBP VBPC yelmon_testsrc
xcore VDD 0 IREF VBP VBPC VBNC IIN_INT IGATE MI_X MO_X MO_G STEER SUM yelmon_core
xsupport VDD 0 VBP VBNC IIN_INT IGATE MI_X MO_X MO_G STEER SUM 0 DACON DACONB yelmon_support
xbias VDD 0 VBP VBPC IB1 IB2 VCM1 VCM2 yelmon_bias
xrzdrv VDD 0 CLK RST Q CLKS DACON DACONB BIT RSTB yelmon_rzdrv

.control
set num_threads=1
save esum#branch viref#branch v(IREF) v(VCM1) v(VDD) v(STEER)

* static SUM currents come from operating points with CLK low, so the DAC is on the dump node
* and the mirror gate line (about 100 pF) needs no settling time
op
let isum20 = -i(esum)
let iref_ua = i(viref)*1e6
echo "iref_ua = $&iref_ua"
echo "iref_v = $&v(IREF)"
echo "vcm1_v = $&v(VCM1)"
let vddv = v(VDD)
alter ipd dc = 180u
op
let isum180 = -i(esum)
alter ipd dc = 0
op
let iped = -i(esum)
alter vtest dc = $&op1.vddv
op
let isumlo = -i(esum)
alter vtsel dc = $&op1.vddv
op
let isumhi = -i(esum)
alter vtest dc = 0
alter vtsel dc = 0
alter ipd dc = 20u

* DAC charge over eight clocks with the bit at 1 (40 to 440 ns) and eight at 0 (440 to 840 ns);
* the input is held, so the transient starts from its settled operating point
tran 20p 850n
let isink = -i(esum)
meas tran qone integ isink from=40n to=440n
meas tran qzero integ isink from=440n to=840n
meas tran steer_min min v(STEER) from=40n to=440n
let qpulse = (qzero - qone)/8
let qpulse_fc = qpulse*1e15
echo "qpulse_fc = $&qpulse_fc"
echo "steer_min_v = $&steer_min"
set qpulse_normal = "$&qpulse"

* the same in test mode, where the test units' gates join VBP and lower every copy alike;
* the photocurrent is off, because the open swap switch leaves it nowhere to go
alter ipd dc = 0
alter vtest dc = $&op1.vddv
tran 20p 850n
let isink = -i(esum)
meas tran qone integ isink from=40n to=440n
meas tran qzero integ isink from=440n to=840n
let qpulse_test = (qzero - qone)/8
let qpulse_test_fc = qpulse_test*1e15
echo "qpulse_test_fc = $&qpulse_test_fc"
set qpulse_test = "$&qpulse_test"

* densities and the line through 10% and 90% of full scale
let period = 50n
let qpulse = $qpulse_normal
let iped = op3.iped
let isum20 = op1.isum20
let isum180 = op2.isum180
let isumlo = op4.isumlo
let isumhi = op5.isumhi
let ped_ua = iped*1e6
let mirror20_ua = (isum20 - iped)*1e6
let mirror180_ua = (isum180 - iped)*1e6
echo "pedestal_ua = $&ped_ua"
echo "mirror20_ua = $&mirror20_ua"
echo "mirror180_ua = $&mirror180_ua"
let d10 = isum20*period/qpulse
let d90 = isum180*period/qpulse
let slope = (d90 - d10)/0.8
let intercept = d10 - 0.1*slope
let gain_error_pct = (slope/0.8 - 1)*100
let offset_pct = (intercept - 0.1)/0.8*100
echo "d10 = $&d10"
echo "d90 = $&d90"
echo "gain_error_pct = $&gain_error_pct"
echo "offset_pct = $&offset_pct"

* test mode through the same arithmetic
let qtest = $qpulse_test
let dlo = isumlo*period/qtest
let dhi = isumhi*period/qtest
let test_lo_err_pct = (dlo - 0.18)/0.8*100
let test_hi_err_pct = (dhi - 0.82)/0.8*100
echo "test_lo_err_pct = $&test_lo_err_pct"
echo "test_hi_err_pct = $&test_hi_err_pct"

* test-mode reading against the external input at the same nominal current, in % of full scale
let test_current_lo_pct = (dlo - d10)/0.8*100
let test_current_hi_pct = (dhi - d90)/0.8*100
echo "test_current_lo_pct = $&test_current_lo_pct"
echo "test_current_hi_pct = $&test_current_hi_pct"
.endc
.end
