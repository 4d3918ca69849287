yelmon VCM1 from a PMOS drop below VDD, against the bias block's divider

.include spice/yelmon.spice
vdd vdd 0 {vdd}

* reference current drawn out of IREF, with its ammeter
viref iref irefsource 0
iref irefsource 0 12.5u
rirefleak irefsource 0 1g
cirefsource irefsource 0 1p

* bias block and the core that makes VBP
xcore vdd 0 iref vbp vbpc vbnc iin_int igate mi_x mo_x mo_g steer sum yelmon_core
* first guess of the operating point on the core's high-impedance nodes; without it ngspice's gmin
* stepping failed on some mismatch samples of the extracted core
.nodeset v(iin_int)={0.44*vdd} v(igate)={0.2*vdd} v(vbp)={1.79*vdd-1.63} v(iref)={1.79*vdd-1.63} v(vbpb)={vdd-0.68} v(vbpc)={vdd-0.98}
xsupport vdd 0 vbp vbnc iin_int igate mi_x mo_x mo_g steer sum 0 dacon daconb hold hold vbpb yelmon_support
xbias vdd 0 vbpb vbpc ib1 ib2 vcm1 vcm2 yelmon_bias
vsum sum 0 0.42
vdacon dacon 0 0
vdaconb daconb 0 {vdd}
rin iin_int 0 1meg

* PMOS drop alternative: a diode sized for 0.43 V at tt, fed from a twin of the OTA bias copy
xdrop vcm1drop vcm1drop vdd vdd sg13_lv_pmos w=3u l=2u ng=4 as=0.9p ad=0.75p ps=8.1u pd=6.75u
xsink vcm1drop ib1 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsinkd ib1 ib1 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

.control
set num_threads=1
tran 1n 2u
meas tran vcm1_v avg v(vcm1) from=1.5u to=2u
meas tran vcm1_drop_v avg v(vcm1drop) from=1.5u to=2u
meas tran vcm2_v avg v(vcm2) from=1.5u to=2u
meas tran iref_a avg i(viref) from=1.5u to=2u
let iref_ua = iref_a*1e6
echo "iref_ua = $&iref_ua"
.endc

.end
