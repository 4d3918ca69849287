* DAC current against the steering node voltage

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
xcore VDD 0 IREF VBP VBPC VBNC IIN_INT IGATE MI_X MO_X MO_G steer_forced SUM yelmon_core
vsteer steer_forced 0 0.5
.nodeset v(IIN_INT)={0.44*vdd} v(IGATE)={0.2*vdd} v(VBP)={0.45*vdd}
xsupport VDD 0 VBP VBNC IIN_INT IGATE MI_X MO_X MO_G STEER SUM 0 DACON DACONB HOLD HOLD{SUPPORT_EXTRA} yelmon_support
xbias VDD 0 {BIAS_VBP} VBPC IB1 IB2 VCM1 VCM2 yelmon_bias

.control
set num_threads=1
alter ipd dc = 200u
foreach vs 0.40 0.45 0.50 0.52 0.54 0.56 0.58 0.60 0.62 0.64 0.66 0.68 0.70
  alter vsteer dc = $vs
  op
  let dac_pct = 100*(-i(vsteer)/(5*12.5u) - 1)
  echo "steer $vs: dac_error_pct = $&dac_pct vbpc = $&v(VBPC)"
end
.endc

.end
