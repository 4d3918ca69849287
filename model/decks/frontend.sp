* yelmon front end: OTA gains, loop-gain crossings, input noise and latch offset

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
ipd vpd iin dc 100u ac 0
cpd iin vpd 2p

* mode pins, reset and Q through 50 Ohm
vtest test_drv 0 0
rtest test_drv test 50
vtsel tsel_drv 0 0
rtsel tsel_drv tsel 50
vrst rst_drv 0 0
rrst rst_drv rst 50
vq q_drv 0 0
rq q_drv q 50

* clock high at the operating point, falling at 25 ns and every 50 ns after in a transient
vclk clk_drv 0 pulse({vdd} 0 25n 100p 100p 24.9n 50n)
rclk clk_drv clk 50

* blocks; the bench drives Q, so the latch's decision goes to its own nets
xtestsrc vdd 0 iin iin_int test tsel vbp vbpc mi_x yelmon_testsrc
xcore vdd 0 iref vbp vbpc vbnc iin_int igate mi_x mo_x mo_g steer sum yelmon_core
* first guess of the operating point on the core's high-impedance nodes
.nodeset v(iin_int)={0.44*vdd} v(igate)={0.2*vdd} v(vbp)={1.79*vdd-1.63} v(iref)={1.79*vdd-1.63} v(vbpb)={vdd-0.68} v(vbpc)={vdd-0.98}
xsupport vdd 0 vbp vbnc iin_int igate mi_x mo_x mo_g steer sum 0 dacon daconb hold hold vbpb yelmon_support
xbias vdd 0 vbpb vbpc ib1 ib2 vcm1 vcm2 yelmon_bias
xota1 vdd 0 vcm1 sum o1x ib1 yelmon_ota1
xfilter sum out1 s2 out2 rst rstb vdd 0 yelmon_loopfilter
xota2 vdd 0 vcm2 s2 o2x ib2 yelmon_ota2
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

* Tian probes at both OTA outputs
vprobe1 out1 o1x dc 0 ac 0
iprobe1 0 out1 dc 0 ac 0
vprobe2 out2 o2x dc 0 ac 0
iprobe2 0 out2 dc 0 ac 0

* DC servos, bench only
* Each integrator is closed at DC through a 1 GH choke, so the operating point is the running one
* and the chokes are open above a few Hz. In a transient the chokes keep their DC currents. The
* second servo sets OUT2 above S2 by vstart's voltage, so the latch transient begins where the
* bench puts it.
esv1 sv1 0 vol='v(vcm1) + v(out1) - v(vcm2)'
lsv1 sv1 sum 1g
esv2 sv2 vstart vol='v(out2)'
vstart 0 vstart dc 0
lsv2 sv2 s2 1g
.nodeset v(sum)={0.35*vdd} v(out1)={0.45*vdd} v(o1x)={0.45*vdd} v(s2)={0.45*vdd}
+ v(out2)={0.45*vdd} v(o2x)={0.45*vdd}

* ramp current into S2 for the latch, zero at the operating point
iramp 0 s2 pwl(0 0 1n 14n)

* gap state at half scale
* Between pulses OUT1 sources the mirror current, (100 uA + 25 uA)/8, into C1. A DC copy drawn from
* OUT1 and returned into SUM holds OTA1's output stage there, where the loop spends most of its
* time, because the sink's current sets OTA1's crossing.
igap_out1 out1 0 dc 15.625u
igap_sum 0 sum dc 15.625u

* noise reference on SUM, open at every analysis
isum 0 sum dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* check the operating point, DAC on the dump node
op
let vdd_v = v(vdd)
let sum_error_v = v(sum) - v(vcm1)
let out1_error_v = v(out1) - v(vcm2)
let out2_error_v = v(out2) - v(vcm2)
let ota2_offset_v = v(s2) - v(vcm2)
print vdd_v sum_error_v out1_error_v out2_error_v ota2_offset_v
set vdd_text = "$&vdd_v"
let start_v = 5.5m - ota2_offset_v
set start_text = "$&start_v"

* find the first integrator's loop gain by Tian's method, and OTA1's own gain from its nodes
alter vprobe1 acmag=1
ac dec 20 1 10g
set run_v = $curplot
alter vprobe1 acmag=0
alter iprobe1 acmag=1
ac dec 20 1 10g
set run_i = $curplot
alter iprobe1 acmag=0
let vb1 = {$run_v}.v(out1)
let ip1 = {$run_v}.i(vprobe1)
let vb2 = v(out1)
let ip2 = i(vprobe1)
let loop_db = db(-1/(1-1/(2*(ip1*vb2-vb1*ip2)+vb1+ip2)))
let gain_mag = mag({$run_v}.v(o1x)/({$run_v}.v(vcm1) - {$run_v}.v(sum)))
wrdata ota1_ac.txt loop_db gain_mag
let ota1_ac_points = length(loop_db)
print ota1_ac_points

* read how S2 and OUT2 follow OUT1 in the same run, where the probe drives OUT1
let x_ac = {$run_v}.v(out1) - {$run_v}.v(vcm2)
let s_ac = {$run_v}.v(s2) - {$run_v}.v(vcm2)
let y_ac = {$run_v}.v(out2) - {$run_v}.v(vcm2)
let x_re = real(x_ac)
let x_im = imag(x_ac)
let s_re = real(s_ac)
let s_im = imag(s_ac)
let y_re = real(y_ac)
let y_im = imag(y_ac)
wrdata ota2_follow.txt x_re x_im s_re s_im y_re y_im
let ota2_follow_points = length(x_re)
print ota2_follow_points

* find the second integrator's likewise
alter vprobe2 acmag=1
ac dec 20 1 10g
set run_v = $curplot
alter vprobe2 acmag=0
alter iprobe2 acmag=1
ac dec 20 1 10g
alter iprobe2 acmag=0
let vb1 = {$run_v}.v(out2)
let ip1 = {$run_v}.i(vprobe2)
let vb2 = v(out2)
let ip2 = i(vprobe2)
let loop_db = db(-1/(1-1/(2*(ip1*vb2-vb1*ip2)+vb1+ip2)))
let gain_mag = mag({$run_v}.v(o2x)/({$run_v}.v(vcm2) - {$run_v}.v(s2)))
wrdata ota2_ac.txt loop_db gain_mag
let ota2_ac_points = length(loop_db)
print ota2_ac_points

* read the noise at OUT1 referred to the photodiode, DAC on the dump node
* The sweeps run to 100 MHz, past the clock's second harmonic, because the DAC pulse folds the
* density near the harmonics into the band.
alter ipd acmag=1
noise v(out1) ipd dec 20 150 100meg
setplot previous
let dump_density = inoise_spectrum
wrdata noise_dump.txt dump_density
let noise_dump_points = length(dump_density)
print noise_dump_points
alter ipd acmag=0

* read it referred to a current into SUM, where the DAC's noise enters
* Above the mirror's pole the photodiode's path falls off, so only a source on SUM refers the
* DAC's noise without the mirror's response.
alter isum acmag=1
noise v(out1) isum dec 20 150 100meg
setplot previous
let dump_sum_density = inoise_spectrum
wrdata noise_dump_sum.txt dump_sum_density
let noise_dump_sum_points = length(dump_sum_density)
print noise_dump_sum_points

* repeat it with the DAC on SUM, Q and the clock high
alter vq dc = $vdd_text
op
let sum_error_dac_v = v(sum) - v(vcm1)
print sum_error_dac_v
noise v(out1) isum dec 20 150 100meg
setplot previous
let on_sum_density = inoise_spectrum
wrdata noise_on_sum.txt on_sum_density
let noise_on_sum_points = length(on_sum_density)
print noise_on_sum_points
alter isum acmag=0

* read the latch's decisions while a small current into S2 walks OUT2 down through VCM2
* The level is read 0.3 ns before each falling clock edge and the decision 20 ns later. The
* servo's chokes hold their DC currents, so OUT1 stays put and only the ramp moves OUT2.
save v(vcm2) v(out2) v(ql) v(clk)
alter vq dc = 0
alter vstart dc = $start_text
tran 1n 2025n
let k = 0
repeat 40
  let t_in = 25n + 50n*k - 0.3n
  let t_out = t_in + 20n
  meas tran vcm2_at find v(vcm2) at=$&t_in
  meas tran out2_at find v(out2) at=$&t_in
  meas tran q_at find v(ql) at=$&t_out
  let x = vcm2_at - out2_at
  let q_bit = q_at gt 0.5*$vdd_text
  echo "latch_input_$&k = $&x"
  echo "latch_bit_$&k = $&q_bit"
  let k = k + 1
end
let frontend_done = 1
print frontend_done
.endc

.end
