* DAC unit and test unit headroom in the pulse state

vdd VDD 0 {vdd}
vpd VPD 0 {vdd}

* reference current out of IREF
viref IREF irefs 0
iref irefs 0 12.5u
rirefs irefs 0 1G

* photodiode
ipd VPD IIN 0
cpd IIN VPD 2p

* mode pins
vtest test_drv 0 {TEST}
rtest test_drv TEST 50
vtsel tsel_drv 0 {TSEL}
rtsel tsel_drv TSEL 50

* DAC on SUM
vdacon dacon_drv 0 {vdd}
rdacon dacon_drv DACON 50
vdaconb daconb_drv 0 0
rdaconb daconb_drv DACONB 50

* OTA bias outputs into diodes like the OTAs' own
vib1 IB1 ib1d 0
xib1 ib1d ib1d 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
vib2 IB2 ib2d 0
xib2 ib2d ib2d 0 0 sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* SUM held at VCM1's level
vsum SUM 0 {0.3625*vdd}

xtestsrc VDD 0 IIN IIN_INT TEST TSEL VBP VBPC{TEST_EXTRA} yelmon_testsrc
xcore VDD 0 IREF VBP VBPC VBNC IIN_INT IGATE MI_X MO_X MO_G STEER SUM yelmon_core
.nodeset v(IIN_INT)={0.44*vdd} v(IGATE)={0.2*vdd} v(VBP)={0.45*vdd}
xsupport VDD 0 VBP VBNC IIN_INT IGATE MI_X MO_X MO_G STEER SUM 0 DACON DACONB HOLD HOLD{SUPPORT_EXTRA} yelmon_support
xbias VDD 0 {BIAS_VBP} VBPC IB1 IB2 VCM1 VCM2 yelmon_bias

.control
set num_threads=1
alter ipd dc = {IPD}
op
let vdd_v = v(VDD)
let r_drop = v(VDD) - v(xcore.dac1_s)
let dev_vsd = v(xcore.dac1_s) - v(xcore.dac1_c)
let dev_vdss = @n.xcore.xdac1.nsg13_lv_pmos[vdss]
let cas_vsd = v(xcore.dac1_c) - v(STEER)
let cas_vdss = @n.xcore.xdac1c.nsg13_lv_pmos[vdss]
let cas_vsg = v(xcore.dac1_c) - v(VBPC)
let steer_v = v(STEER)
let vbpc_v = v(VBPC)
let dac_ua = 1e6*@n.xcore.xdac1c.nsg13_lv_pmos[ids]
echo "dac1: vbpc_v = $&vbpc_v steer_v = $&steer_v r_drop = $&r_drop dev_vsd = $&dev_vsd dev_vdss = $&dev_vdss cas_vsd = $&cas_vsd cas_vdss = $&cas_vdss cas_vsg = $&cas_vsg dac_ua = $&dac_ua"
let tl_vsd = v(xtestsrc.tl_s) - v(xtestsrc.tl_c)
let tl_vdss = @n.xtestsrc.xtl.nsg13_lv_pmos[vdss]
let tlc_vsd = v(xtestsrc.tl_c) - v(xtestsrc.tl_o)
let tlc_vdss = @n.xtestsrc.xtlc.nsg13_lv_pmos[vdss]
let tl_ua = 1e6*@n.xtestsrc.xtlc.nsg13_lv_pmos[ids]
let th_vsd = v(xtestsrc.th1_s) - v(xtestsrc.th1_c)
let th_vdss = @n.xtestsrc.xth1.nsg13_lv_pmos[vdss]
let thc_vsd = v(xtestsrc.th1_c) - v(xtestsrc.th_o)
let thc_vdss = @n.xtestsrc.xth1c.nsg13_lv_pmos[vdss]
let th_ua = 1e6*@n.xtestsrc.xth1c.nsg13_lv_pmos[ids]
let tl_o = v(xtestsrc.tl_o)
let th_o = v(xtestsrc.th_o)
let th_s = v(xtestsrc.th_s)
let mi_x = v(MI_X)
echo "test: mi_x = $&mi_x tl_o = $&tl_o th_o = $&th_o th_s = $&th_s tl_vsd = $&tl_vsd tl_vdss = $&tl_vdss tlc_vsd = $&tlc_vsd tlc_vdss = $&tlc_vdss tl_ua = $&tl_ua th_vsd = $&th_vsd th_vdss = $&th_vdss thc_vsd = $&thc_vsd thc_vdss = $&thc_vdss th_ua = $&th_ua"
let isl = 1e9*@n.xtestsrc.xsl.nsg13_lv_nmos[ids]
let ish2 = 1e9*@n.xtestsrc.xsh2.nsg13_lv_nmos[ids]
echo "switch: isl_na = $&isl ish2_na = $&ish2"
.endc

.end
