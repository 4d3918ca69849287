yelmon input mirror with a -6 dBFS sine: harmonics from the gate line's charging current

.include spice/yelmon_core.spice
.include spice/yelmon_support.spice
.include spice/yelmon_bias.spice
.include spice/yelmon_testsrc.spice
.param fin=19k cpd=2p

vdd vdd 0 {vdd}

* reference current drawn out of IREF, with its ammeter
viref iref irefsource 0
iref irefsource 0 12.5u
rirefleak irefsource 0 1g
cirefsource irefsource 0 1p

* photodiode returned to its own source, 100 +- 50 uA
vpd pdsupply 0 {vdd}
ipd pdsupply iin sin(100u 50u {fin})
cpd iin pdsupply {cpd}
vparam_fin pfin 0 {fin}

* mode pins low through 50 Ohm, so the input reaches the mirror through the swap switch
vtest testsource 0 0
rtest testsource test 50
vtsel tselsource 0 0
rtsel tselsource tsel 50

* test source and core with the DAC on the dump node
xtestsrc vdd 0 iin iin_int test tsel vbp vbpc mi_x yelmon_testsrc
xcore vdd 0 iref vbp vbpc vbnc iin_int igate mi_x mo_x mo_g steer sum yelmon_core
* first guess of the operating point on the core's high-impedance nodes; without it ngspice's gmin
* stepping failed on some mismatch samples of the extracted core
.nodeset v(iin_int)={0.44*vdd} v(igate)={0.2*vdd} v(vbp)={1.79*vdd-1.63} v(iref)={1.79*vdd-1.63} v(vbpb)={vdd-0.68} v(vbpc)={vdd-0.98}
xsupport vdd 0 vbp vbnc iin_int igate mi_x mo_x mo_g steer sum 0 dacon daconb hold hold vbpb yelmon_support
xbias vdd 0 vbpb vbpc ib1 ib2 vcm1 vcm2 yelmon_bias
rdacon dacon 0 50
vdaconb daconbsource 0 {vdd}
rdaconb daconbsource daconb 50

* OTA bias outputs into diodes like the OTAs' own: OTA1's 5/1, OTA2's 8/2
xib1 ib1 ib1 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xib2a ib2 ib2 0 0 sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* the top level's estimated wire loads on the mirror's nets
xw_iin iin_int 0 cparasitic c=40f
xw_vbp vbp 0 cparasitic c=80f
xw_vbpc vbpc 0 cparasitic c=60f

* SUM held at VCM1 of the corner, standing in for the first integrator's virtual ground
esum sum 0 vcm1 0 1

.control
set num_threads=1
save esum#branch v(pfin) i(viref)
tran 20n 160u 0 50n

* correlate the last of three periods with the first three harmonics
let f = v(pfin)[0]
let tstart = 160u - 1/f
let iout = -i(esum)

* remove the mean first, because tstart is printed to six digits and the window is then not exactly
* one period, which let the mean leak into the harmonics (a floor near -87 dBc)
meas tran idc avg iout from=$&tstart to=160u
let iac = iout - idc
let s1 = iac*sin(2*pi*f*time)
let c1 = iac*cos(2*pi*f*time)
let s2 = iac*sin(4*pi*f*time)
let c2 = iac*cos(4*pi*f*time)
let s3 = iac*sin(6*pi*f*time)
let c3 = iac*cos(6*pi*f*time)
meas tran a1 integ s1 from=$&tstart to=160u
meas tran b1 integ c1 from=$&tstart to=160u
meas tran a2 integ s2 from=$&tstart to=160u
meas tran b2 integ c2 from=$&tstart to=160u
meas tran a3 integ s3 from=$&tstart to=160u
meas tran b3 integ c3 from=$&tstart to=160u
let h1 = sqrt(a1^2 + b1^2)
let hd2_dbc = 20*log10(sqrt(a2^2 + b2^2)/h1)
let hd3_dbc = 20*log10(sqrt(a3^2 + b3^2)/h1)
let fundamental_ua = 2*f*h1*1e6
let phase_deg = atan(b1/a1)*180/pi
echo "fundamental_ua = $&fundamental_ua"
echo "phase_deg = $&phase_deg"
echo "hd2_dbc = $&hd2_dbc"
echo "hd3_dbc = $&hd3_dbc"
meas tran iref_a avg i(viref) from=100u to=160u
let iref_ua = iref_a*1e6
echo "iref_ua = $&iref_ua"
.endc

.end
