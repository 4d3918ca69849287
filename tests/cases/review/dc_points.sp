* Front-end operating points at 0 to 200 uA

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
foreach iin 0 20u 100u 180u 200u
  alter ipd dc = $iin
  op
  let isum = -1e6*i(vsum)
  let iref_ua = 1e6*i(viref)
  let ib1 = 1e6*i(vib1)
  let ib2 = 1e6*i(vib2)
  let idd = -1e6*i(vdd)
  echo "at $iin: iin_int = $&v(IIN_INT) mi_x = $&v(MI_X) igate = $&v(IGATE) steer = $&v(STEER) vbp = $&v(VBP) vbpc = $&v(VBPC) vbnc = $&v(VBNC) iin_pin = $&v(IIN)"
  echo "at $iin: isum_ua = $&isum iref_ua = $&iref_ua ib1_ua = $&ib1 ib2_ua = $&ib2 idd_ua = $&idd"
  let iref_unit = -i(v.xcore.vrefp)
  let dac_ratio = -(i(v.xcore.vdac1p)+i(v.xcore.vdac2p)+i(v.xcore.vdac3p)+i(v.xcore.vdac4p)+i(v.xcore.vdac5p))/(5*iref_unit)
  let ped_ratio = -(i(v.xcore.vped1p)+i(v.xcore.vped2p))/(2*iref_unit)
  let twin_ratio = -i(v.xsupport.vnbp)/(0.2*iref_unit)
  let vbpc_ua = -1e6*i(v.xbias.vmcp)
  let tl_ratio = -i(v.xtestsrc.vtlp)/(1.6*iref_unit)
  let th_ratio = -i(v.xtestsrc.vth1p)/(1.6*iref_unit)
  let unit_ua = 1e6*iref_unit
  echo "at $iin: unit_ua = $&unit_ua dac_ratio = $&dac_ratio ped_ratio = $&ped_ratio twin_ratio = $&twin_ratio tl_ratio = $&tl_ratio th_ratio = $&th_ratio vbpc_ua = $&vbpc_ua"
  echo "at $iin: ref_s = $&v(xcore.ref_s) ref_c = $&v(xcore.ref_c) dac_s = $&v(xcore.dac1_s) dac_c = $&v(xcore.dac1_c) ped_s = $&v(xcore.ped1_s) vbpb = $&v(VBPB) eq_s = $&v(xsupport.eq_s) dump_tail = $&v(xsupport.dump_tail)"
end
.endc

.end
