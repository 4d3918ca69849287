* yelmon power-up with reset held

.param tramp=1u

* supply ramp from zero; the photodiode returns to its own supply, already up
vdd VDD 0 pwl(0 0 {tramp} {vdd})
vpd VPD 0 {vdd}

* reference current ramped with the supply, through its source's shunt
viref IREF irefs 0
iref irefs 0 pwl(0 0 {tramp} 12.5u)
rirefs irefs 0 1G
cirefs irefs 0 1p

* photodiode at half scale from the start
ipd VPD IIN 100u
cpd IIN VPD 2p

* mode pins low and reset high through 50 Ohm, the reset driver on the ramping supply
vtest test_drv 0 0
rtest test_drv TEST 50
vtsel tsel_drv 0 0
rtsel tsel_drv TSEL 50
vrst rst_drv 0 pwl(0 0 {tramp} {vdd})
rrst rst_drv RST 50

* clock stopped low; in reset the DAC stays on the dump node whatever the clock does
vclk clk_drv 0 0
rclk clk_drv CLK 50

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

* input path, the mirror output read at the core's SUM pin
xtestsrc VDD 0 IIN IIN_INT TEST TSEL VBP VBPC MI_X yelmon_testsrc
xcore VDD 0 IREF VBP VBPC VBNC IIN_INT IGATE MI_X MO_X MO_G STEER SUM_CORE yelmon_core
vmirror SUM SUM_CORE 0
xsupport VDD 0 VBP VBNC IIN_INT IGATE MI_X MO_X MO_G STEER SUM 0 DACON DACONB HOLD HOLD VBPB yelmon_support
xbias VDD 0 VBPB VBPC IB1 IB2 VCM1 VCM2 yelmon_bias

* integrators, held by the reset switches, and the quantizer with its DAC drive
xota1 VDD 0 VCM1 SUM OUT1 IB1 yelmon_ota1
xfilter SUM OUT1 S2 OUT2 RST RSTB VDD 0 yelmon_loopfilter
xota2 VDD 0 VCM2 S2 OUT2 IB2 yelmon_ota2
xlatch VDD 0 VCM2 OUT2 CLKS RST Q QB yelmon_latch
xrzdrv VDD 0 CLK RST Q CLKS DACON DACONB BIT RSTB yelmon_rzdrv

.control
set num_threads=1
save i(vmirror) v(VDD) v(VBP) v(VBPC) v(VBNC) v(IGATE) v(IIN_INT) v(VCM1) v(SUM) v(HOLD) v(MO_G)

* run the ramp in fine steps, the slow settling after it in coarse ones
tran 2n 40u 0 20n

* take the final value from the last 2 us, and check that it no longer drifts
let iout = i(vmirror)
meas tran final avg iout from=38u to=40u
meas tran earlier avg iout from=34u to=36u
let final_ua = 1e6*final
let drift_na = 1e9*(final - earlier)
echo "mirror_final_ua = $&final_ua"
echo "mirror_drift_na = $&drift_na"

* find the last time the output is more than 0.1% FS (25 nA at the output) from its final value
let error = abs(iout - final)
meas tran settle_time when error=25n cross=last
let power_up_us = 1e6*settle_time
if abs(drift_na) lt 5
  echo "settling_us = $&power_up_us"
else
  echo "power_up: output still drifting at the end of the run, no settling time"
end

* follow the bias nodes to within 1 mV of their final values
foreach node VBP VBPC VBNC IGATE IIN_INT VCM1 SUM HOLD MO_G
  meas tran node_final avg v($node) from=38u to=40u
  let node_error = abs(v($node) - node_final)
  meas tran node_time when node_error=1m cross=last
  let node_us = 1e6*node_time
  echo "$node: final $&node_final V, within 1 mV after $&node_us us"
end
.endc

.end
