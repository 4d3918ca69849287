* yelmon whole-circuit stimulus

.param level=0.5 test=0 tsel=0
.param period=50n release={16*period + period/4}

vdd vdd 0 {vdd}

* photodiode returned to its own source
vpd pdsupply 0 {vdd}
ipd pdsupply iin {level*200u}
cpd iin pdsupply 2p

* reference current drawn out of IREF, with its ammeter
viref iref irefsource 0
iref irefsource 0 12.5u
rirefleak irefsource 0 1g
cirefsource irefsource 0 1p

* clock 50 %, 100 ps edges, through 50 Ohm
vclk clksource 0 pulse(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
rclk clksource clk 50

* reset released in a high phase of the clock
vrst rstsource 0 pwl(0 {vdd} {release} {vdd} {release + 100p} 0)
rrst rstsource rst 50

* test-mode pins
vtest testsource 0 {test*vdd}
rtest testsource test 50
vtsel tselsource 0 {tsel*vdd}
rtsel tselsource tsel 50

xdut vdd 0 iin iref clk rst test tsel bit yelmon
* first guess of the operating point on the core's high-impedance nodes; without it ngspice's gmin
* stepping failed on some mismatch samples of the extracted core
.nodeset v(xdut.iin_int)={0.44*vdd} v(xdut.igate)={0.2*vdd} v(xdut.vbp)={1.79*vdd-1.63} v(iref)={1.79*vdd-1.63} v(xdut.vbpb)={vdd-0.68} v(xdut.vbpc)={vdd-0.98}

* next stage: the counter's input and its wire
cbit bit 0 15f
xw_bit bit 0 cparasitic c=10f

* parameters as nodes, for the control section
vparam_level plevel 0 {level}
vparam_test ptest 0 {test}
vparam_tsel ptsel 0 {tsel}
vparam_release prelease 0 {release}
vparam_period pperiod 0 {period}
