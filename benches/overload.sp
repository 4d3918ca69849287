yelmon overload: recovery from 125% of full scale to half scale

.include spice/yelmon.spice
.include benches/common/whole.inc
.param over=1.25 after=0.5 hold=100

* step the photodiode from overload to half scale, in parallel with the common source
* The source takes the difference from the common level, so that the run does not depend on it.
istep pdsupply iin pwl(0 {(over - level)*200u} {release + hold*period} {(over - level)*200u}
+ {release + hold*period + 1n} {(after - level)*200u})

vparam_after pafter 0 {after}
vparam_step pstep 0 {release + hold*period}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(bit) v(xdut.out1) v(xdut.out2) v(pafter) v(pstep) v(prelease) v(pperiod)

* run the hold, the counter's 64-clock wait and a 256-clock window
tran 1n 21.85u 0 1n

* record the run's timing and the density after the step
let t_release = v(prelease)[0]
let t_period = v(pperiod)[0]
let t_fall = t_period/2 + 50p
let t_step = v(pstep)[0]
let ideal = 0.1 + 0.8*v(pafter)[0]
let supply = v(vdd)[0]
let t_end = time[length(time) - 1]
echo "release $&t_release" > overload.meta
echo "period $&t_period" >> overload.meta
echo "fall $&t_fall" >> overload.meta
echo "step $&t_step" >> overload.meta
echo "ideal $&ideal" >> overload.meta
echo "vdd $&supply" >> overload.meta
echo "end $&t_end" >> overload.meta

* write the waves on a 1 ns grid
linearize v(bit) v(xdut.out1) v(xdut.out2)
wrdata overload.dat v(bit) v(xdut.out1) v(xdut.out2)
.endc

.end
