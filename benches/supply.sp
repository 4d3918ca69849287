yelmon supply: mean VDD current at full scale

.include spice/yelmon.spice
.include benches/common/whole.inc
.param level=1.0

.control
set num_threads=1
save v(bit) i(vdd) i(viref) v(prelease) v(pperiod)
tran 1n 7.3u 0 1n

* measure 64 clocks after 64 clocks of settling past the release
let t_start = v(prelease)[0] + 64*v(pperiod)[0]
let t_stop = t_start + 64*v(pperiod)[0]
meas tran idd_a avg i(vdd) from=$&t_start to=$&t_stop
meas tran iref_a avg i(viref) from=$&t_start to=$&t_stop
let idd_ua = -idd_a*1e6
let iref_ua = iref_a*1e6
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"
.endc

.end
