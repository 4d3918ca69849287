yelmon loop: bitstream mean over 512 clocks after reset

.include spice/yelmon.spice
.include benches/common/whole.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(bit) v(xdut.out1) v(xdut.out2) v(xdut.sum) v(xdut.vcm1) i(viref) i(vdd) v(plevel) v(ptest) v(ptsel) v(prelease) v(pperiod)
tran 1n 26.45u 0 1n

* record the run's timing and ideal density
let t_release = v(prelease)[0]
let t_period = v(pperiod)[0]
let t_fall = t_period/2 + 50p
let ideal = 0.1 + 0.8*v(plevel)[0]
if v(ptest)[0] > 0.5
  let ideal = 0.18 + 0.64*v(ptsel)[0]
end
let supply = v(vdd)[0]
echo "release $&t_release" > loop.meta
echo "period $&t_period" >> loop.meta
echo "fall $&t_fall" >> loop.meta
echo "ideal $&ideal" >> loop.meta
echo "vdd $&supply" >> loop.meta

* record where the transient really ended, because an aborted run is still padded to its stop time
let t_end = time[length(time) - 1]
echo "end $&t_end" >> loop.meta

* report the reference current and the supply current of the window
meas tran iref_a avg i(viref) from=1u to=26.4u
meas tran idd_a avg i(vdd) from=1u to=26.4u
let iref_ua = iref_a*1e6
let idd_ua = -idd_a*1e6
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"

* write the waves on a 1 ns grid for the bitstream count
linearize v(bit) v(xdut.out1) v(xdut.out2) v(xdut.sum) v(xdut.vcm1)
wrdata loop.dat v(bit) v(xdut.out1) v(xdut.out2) v(xdut.sum) v(xdut.vcm1)
.endc

.end
