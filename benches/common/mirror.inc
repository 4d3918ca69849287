* yelmon input mirror: supplies, blocks and the ratio and pin measurement, shared by the mirror decks

* supplies; the photodiode returns to its own source
vdd VDD 0 {vdd}
vpd VPD 0 {vdd}

* reference current drawn out of IREF, with its source's shunt
viref IREF irefs 0
iref irefs 0 12.5u
rirefs irefs 0 1G
cirefs irefs 0 1p

* photodiode model
ipd VPD IIN 0
cpd IIN VPD 2p

* mode pins low through 50 Ohm
vtest test_drv 0 0
rtest test_drv TEST 50
vtsel tsel_drv 0 0
rtsel tsel_drv TSEL 50

* DAC held on the dump node
vdacon dacon_drv 0 0
rdacon dacon_drv DACON 50
vdaconb daconb_drv 0 {vdd}
rdaconb daconb_drv DACONB 50

* OTA bias outputs held near their diode voltage
vib IBX 0 0.3

* output voltage source, swept
vsum SUM 0 0.55

xtestsrc VDD 0 IIN IIN_INT TEST TSEL VBP VBPC MI_X yelmon_testsrc
xcore VDD 0 IREF VBP VBPC VBNC IIN_INT IGATE MI_X MO_X MO_G STEER SUM yelmon_core
* first guess of the operating point on the core's high-impedance nodes; without it ngspice's gmin
* stepping failed on some mismatch samples of the extracted core
.nodeset v(IIN_INT)={0.44*vdd} v(IGATE)={0.2*vdd} v(VBP)={1.79*vdd-1.63} v(IREF)={1.79*vdd-1.63} v(VBPB)={vdd-0.68} v(VBPC)={vdd-0.98}
xsupport VDD 0 VBP VBNC IIN_INT IGATE MI_X MO_X MO_G STEER SUM 0 DACON DACONB HOLD HOLD VBPB yelmon_support
xbias VDD 0 VBPB VBPC IBX IBX VCM1 VCM2 yelmon_bias

.control
set num_threads=1
save vsum#branch viref#branch v(IIN) v(IREF) v(VBPC) v(VBNC)

* check the operating point
op
let iref_ua = i(viref)*1e6
echo "iref_ua = $&iref_ua"
echo "iref_v = $&v(IREF)"
echo "vbpc_v = $&v(VBPC)"

* pedestal alone, then the mirror at each input, SUM swept 0.35 to 0.75 V
dc vsum 0.35 0.75 0.01
let ipedestal = -i(vsum)
alter ipd dc = 20u
dc vsum 0.35 0.75 0.01
let i20 = -i(vsum) - dc1.ipedestal
alter ipd dc = 100u
dc vsum 0.35 0.75 0.01
let i100 = -i(vsum) - dc1.ipedestal
alter ipd dc = 200u
dc vsum 0.35 0.75 0.01
let i200 = -i(vsum) - dc1.ipedestal
let pin = v(IIN)
setplot dc4

* ratio change of each input, largest of the three
let change20 = 100*(vecmax(dc2.i20) - vecmin(dc2.i20))/mean(dc2.i20)
let change100 = 100*(vecmax(dc3.i100) - vecmin(dc3.i100))/mean(dc3.i100)
let change200 = 100*(vecmax(i200) - vecmin(i200))/mean(i200)
let worst = change20
if change100 > worst
  let worst = change100
end
if change200 > worst
  let worst = change200
end
echo "ratio_change_20_pct = $&change20"
echo "ratio_change_100_pct = $&change100"
echo "ratio_change_200_pct = $&change200"
echo "ratio_change_pct = $&worst"

* ratio Iin/Iout at SUM = 0.45 V, for the datasheet
let ratio20 = 20u/dc2.i20[10]
let ratio100 = 100u/dc3.i100[10]
let ratio200 = 200u/i200[10]
echo "ratio_20 = $&ratio20"
echo "ratio_100 = $&ratio100"
echo "ratio_200 = $&ratio200"
let ipedestal_ua = dc1.ipedestal[10]*1e6
echo "pedestal_ua = $&ipedestal_ua"

* input pin at 200 uA
let pin_v = mean(pin)
echo "pin_v = $&pin_v"
.endc
