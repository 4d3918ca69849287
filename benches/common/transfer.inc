* yelmon transfer circuit

.param iin=20u test=0 tsel=0 hi=0 high=25n lead_time=35n lead_on=0

* supplies; the photodiode returns to its own source
vdd VDD 0 {vdd}
vpd VPD 0 {vdd}

* reference current drawn out of IREF, with its source's shunt
viref IREF irefs 0
iref irefs 0 12.5u
rirefs irefs 0 1G
cirefs irefs 0 1p

* photodiode model
ipd VPD IIN {iin}
cpd IIN VPD 2p

* mode pins through 50 Ohm
vtest test_drv 0 {test*vdd}
rtest test_drv TEST 50
vtsel tsel_drv 0 {tsel*vdd}
rtsel tsel_drv TSEL 50

* clock, 50 ns with 100 ps edges, high for {high} between the 50% points
vclk clk_drv 0 pulse(0 {vdd} 0 100p 100p {high - 100p} 50n)
rclk clk_drv CLK 50

* reset released in the low half of the first clock
vrst rst_drv 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
rrst rst_drv RST 50

* bit pattern, changing 35 ns into the clock before the one it steers
* Clocks 1 to 10 bring OUT1 to mid-range from where the reset left it: they carry no pulse up to
* lead_time and lead_on after it. Groups of six clocks follow from clock 11 (one pulse for hi = 0,
* one gap for hi = 1), then groups of five from clock 29. The complement (hi = 1) serves the
* densities near 0.82.
vq q_drv 0 pwl(0 0 {lead_time} 0 {lead_time + 0.1n} {vdd*lead_on} 535n {vdd*lead_on}
+ 535.1n {vdd*(1-hi)} 585n {vdd*(1-hi)} 585.1n {vdd*hi} 835n {vdd*hi}
+ 835.1n {vdd*(1-hi)} 885n {vdd*(1-hi)} 885.1n {vdd*hi} 1135n {vdd*hi}
+ 1135.1n {vdd*(1-hi)} 1185n {vdd*(1-hi)} 1185.1n {vdd*hi} 1435n {vdd*hi}
+ 1435.1n {vdd*(1-hi)} 1485n {vdd*(1-hi)} 1485.1n {vdd*hi} 1685n {vdd*hi}
+ 1685.1n {vdd*(1-hi)} 1735n {vdd*(1-hi)} 1735.1n {vdd*hi} 1935n {vdd*hi}
+ 1935.1n {vdd*(1-hi)} 1985n {vdd*(1-hi)} 1985.1n {vdd*hi})
rq q_drv Q 50

* the top level's estimated wire loads
xw_sum SUM 0 cparasitic c=40f
xw_iin IIN_INT 0 cparasitic c=40f
xw_vbp VBP 0 cparasitic c=80f
xw_vbpc VBPC 0 cparasitic c=60f
xw_out1 OUT1 0 cparasitic c=30f
xw_out2 OUT2 0 cparasitic c=20f
xw_vcm1 VCM1 0 cparasitic c=30f
xw_vcm2 VCM2 0 cparasitic c=40f
xw_clk CLK 0 cparasitic c=20f
xw_clks CLKS 0 cparasitic c=20f
xw_dacon DACON 0 cparasitic c=30f
xw_daconb DACONB 0 cparasitic c=30f
xw_q Q 0 cparasitic c=10f
xw_rst RST 0 cparasitic c=40f
xw_rstb RSTB 0 cparasitic c=40f
xw_bit BIT 0 cparasitic c=25f

* input path: test source, converter core and bias
xtestsrc VDD 0 IIN IIN_INT TEST TSEL VBP VBPC MI_X yelmon_testsrc
xcore VDD 0 IREF VBP VBPC VBNC IIN_INT IGATE MI_X MO_X MO_G STEER SUM yelmon_core
* first guess of the operating point on the core's high-impedance nodes; without it ngspice's gmin
* stepping failed on some mismatch samples of the extracted core
.nodeset v(IIN_INT)={0.44*vdd} v(IGATE)={0.2*vdd} v(VBP)={1.79*vdd-1.63} v(IREF)={1.79*vdd-1.63} v(VBPB)={vdd-0.68} v(VBPC)={vdd-0.98}
xsupport VDD 0 VBP VBNC IIN_INT IGATE MI_X MO_X MO_G STEER SUM 0 DACON DACONB HOLD HOLD VBPB yelmon_support
xbias VDD 0 VBPB VBPC IB1 IB2 VCM1 VCM2 yelmon_bias

* first integrator and its next stage
* The latch loads OUT2 and CLKS. Its outputs drive their own nets, because the bench sets Q.
xota1 VDD 0 VCM1 SUM OUT1 IB1 yelmon_ota1
xfilter SUM OUT1 S2 OUT2 RST RSTB VDD 0 yelmon_loopfilter
xota2 VDD 0 VCM2 S2 OUT2 IB2 yelmon_ota2
xlatch VDD 0 VCM2 OUT2 CLKS RST QL QBL yelmon_latch
xw_ql QL 0 cparasitic c=10f

* DAC drive
xrzdrv VDD 0 CLK RST Q CLKS DACON DACONB BIT RSTB yelmon_rzdrv
