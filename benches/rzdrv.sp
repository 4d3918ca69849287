* yelmon comparator and DAC drive testbench
.include spice/yelmon_latch.spice
.include spice/yelmon_rzdrv.spice
.include spice/yelmon_core.spice
.include spice/yelmon_support.spice
.include spice/yelmon_bias.spice

* supplies, latch and driver on their own source
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* clock and reset through 50 Ohm, 100 ps edges
* CLK falls at 30 ns + 50 ns * k, RST is released during the clock high phase at 65 ns
vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
rclk clksrc clk 50
vrst rstsrc 0 pwl(0 {vdd} 65n {vdd} 65.1n 0)
rrst rstsrc rst 50

* comparator input, +-5 mV for decisions 0 to 6, then +-1 mV for decisions 7 to 12
* Each level is applied 12.5 ns before its decision, while the comparator is in precharge.
.param vcm=0.55
.param d0=5m d1=5m d2=-5m d3=5m d4=-5m d5=5m d6=-5m
.param d7=1m d8=-1m d9=1m d10=-1m d11=1m d12=-1m
vinp inpsrc 0 pwl(0 {vcm+d0/2}
+ 67.5n {vcm+d0/2} 67.6n {vcm+d1/2} 117.5n {vcm+d1/2} 117.6n {vcm+d2/2}
+ 167.5n {vcm+d2/2} 167.6n {vcm+d3/2} 217.5n {vcm+d3/2} 217.6n {vcm+d4/2}
+ 267.5n {vcm+d4/2} 267.6n {vcm+d5/2} 317.5n {vcm+d5/2} 317.6n {vcm+d6/2}
+ 367.5n {vcm+d6/2} 367.6n {vcm+d7/2} 417.5n {vcm+d7/2} 417.6n {vcm+d8/2}
+ 467.5n {vcm+d8/2} 467.6n {vcm+d9/2} 517.5n {vcm+d9/2} 517.6n {vcm+d10/2}
+ 567.5n {vcm+d10/2} 567.6n {vcm+d11/2} 617.5n {vcm+d11/2} 617.6n {vcm+d12/2})
vinn innsrc 0 pwl(0 {vcm-d0/2}
+ 67.5n {vcm-d0/2} 67.6n {vcm-d1/2} 117.5n {vcm-d1/2} 117.6n {vcm-d2/2}
+ 167.5n {vcm-d2/2} 167.6n {vcm-d3/2} 217.5n {vcm-d3/2} 217.6n {vcm-d4/2}
+ 267.5n {vcm-d4/2} 267.6n {vcm-d5/2} 317.5n {vcm-d5/2} 317.6n {vcm-d6/2}
+ 367.5n {vcm-d6/2} 367.6n {vcm-d7/2} 417.5n {vcm-d7/2} 417.6n {vcm-d8/2}
+ 467.5n {vcm-d8/2} 467.6n {vcm-d9/2} 517.5n {vcm-d9/2} 517.6n {vcm-d10/2}
+ 567.5n {vcm-d10/2} 567.6n {vcm-d11/2} 617.5n {vcm-d11/2} 617.6n {vcm-d12/2})
rinp inpsrc inp 10k
rinn innsrc inn 10k

* devices under test
xlatch vddl 0 inp inn clks rst q qb yelmon_latch
xrzdrv vddl 0 clk rst q clks dacon daconb bit rstb yelmon_rzdrv

* wires between the two cells, estimated
xwclks clks 0 cparasitic c=10f
xwq q 0 cparasitic c=10f

* the DAC core as the load of the steering gates, fed from IREF and the bias block
viref iref irefsource 0
iref irefsource 0 12.5u
rirefleak irefsource 0 1g
cirefsource irefsource 0 1p
vpd pdsupply 0 {vdd}
ipd pdsupply iin 100u
cpd iin pdsupply 2p
xcore vdd 0 iref vbp vbpc vbnc iin igate mi_x mo_x mo_g steer sum yelmon_core
* first guess of the operating point on the core's high-impedance nodes; without it ngspice's gmin
* stepping failed on some mismatch samples of the extracted core
.nodeset v(iin)={0.44*vdd} v(igate)={0.2*vdd} v(vbp)={1.79*vdd-1.63} v(iref)={1.79*vdd-1.63} v(vbpb)={vdd-0.68} v(vbpc)={vdd-0.98}
xsupport vdd 0 vbp vbnc iin igate mi_x mo_x mo_g steer sum 0 dacon daconb hold hold vbpb yelmon_support
xbias vdd 0 vbpb vbpc ib1 ib2 vcm1 vcm2 yelmon_bias
xib1 ib1 ib1 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xib2 ib2 ib2 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xwdacon dacon 0 cparasitic c=30f
xwdaconb daconb 0 cparasitic c=30f

* SUM held at VCM1 by the bench, standing in for the first integrator's virtual ground
esum sum 0 vcm1 0 1

* BIT load, 20 fF of wire and one minimum inverter input
xwbit bit 0 cparasitic c=20f
xbitn bitload bit 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xbitp bitload bit vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u

* loop filter reset switch gates, estimated
xwrstb rstb 0 cparasitic c=10f

.tran 10p 660n 0 20p

.control
set num_threads=1
save vddl clk q dacon daconb vddl#branch viref#branch
run

* threshold at half the supply
let vh = 0.5 * v(vddl)[0]

* measure each DAC pulse against the clock high time at the pin
* Pulses follow decisions 1, 3, 5, 7, 9 and 11 and start at 105 ns + 100 ns * (k - 1).
let npulse = 0
let errsum = 0
let ovmin = 1
let k = 1
while k <= 6
  let tsearch = 105n + 100n * (k - 1) - 2n
  let tr = -1
  let tf = -1
  let tclk = -1
  let tbfall = -1
  let tbrise = -1
  meas tran tr when v(dacon)=$&vh rise=1 td=$&tsearch
  meas tran tf when v(dacon)=$&vh fall=1 td=$&tsearch
  meas tran tclk trig v(clk) val=$&vh rise=1 td=$&tsearch targ v(clk) val=$&vh fall=1 td=$&tsearch
  meas tran tbfall when v(daconb)=$&vh fall=1 td=$&tsearch
  let tend = tf - 2n
  meas tran tbrise when v(daconb)=$&vh rise=1 td=$&tend
  if tr > 0 & tf > tr & tclk > 0 & tbfall > 0 & tbrise > 0
    let npulse = npulse + 1
    let errsum = errsum + (tf - tr - tclk)
    let ovstart = tr - tbfall
    let ovend = tbrise - tf
    if ovstart < ovmin
      let ovmin = ovstart
    end
    if ovend < ovmin
      let ovmin = ovend
    end
  end
  let k = k + 1
end

* check Q against the input sign, 20 ns after each decision
* Decision 0 falls under reset, so Q must read 0 there although the input is positive.
let d = vector(13)
let d[0] = 0
let d[1] = 1
let d[2] = 0
let d[3] = 1
let d[4] = 0
let d[5] = 1
let d[6] = 0
let d[7] = 1
let d[8] = 0
let d[9] = 1
let d[10] = 0
let d[11] = 1
let d[12] = 0
let qgood = 0
let dmax = 0
let k = 0
while k <= 12
  let tq = 50n + 50n * k
  let qv = -1
  meas tran qv find v(q) at=$&tq
  if (qv > vh) = d[k]
    let qgood = qgood + 1
  end
  if k >= 7
    let tsearch = 30n + 50n * k - 1n
    let tdec = -1
    meas tran tdec trig v(clk) val=$&vh fall=1 td=$&tsearch targ v(q) val=$&vh cross=1 td=$&tsearch
    if tdec > dmax
      let dmax = tdec
    end
    if tdec < 0
      let dmax = 1
    end
  end
  let k = k + 1
end

* average supply current over ten clocks after reset
let iavg = -1
meas tran iavg avg vddl#branch from=80n to=580n

* report, with a missing pulse shown as a large error
if npulse < 6
  let npulse = 1
  let errsum = 1
end
let pulse_error_ps = 1e12 * errsum / npulse
let decide_ns = 1e9 * dmax
let overlap_ps = 1e12 * ovmin
let idd_ua = -1e6 * iavg
let q_ok = (qgood = 13)
echo "pulse_error_ps = $&pulse_error_ps"
echo "decide_ns = $&decide_ns"
echo "overlap_ps = $&overlap_ps"
echo "idd_ua = $&idd_ua"
echo "q_ok = $&q_ok"
meas tran iref_a avg i(viref) from=100n to=600n
let iref_ua = iref_a*1e6
echo "iref_ua = $&iref_ua"
.endc
.end
