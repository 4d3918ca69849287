* yelmon loop filter: integrating capacitors and resistors

.include header.spice
.include cells.spice

vdd vdd 0 {vdd}

* reset released through 50 Ohm
vrst rst_drv 0 0
rrst rst_drv rst 50
vrstb rstb_drv 0 {vdd}
rrstb rstb_drv rstb 50

* every node held at its loop voltage by the bench, the excited one carrying 1 V of AC
vsum sum 0 dc {0.3625*vdd}
vout1 out1 0 dc {0.45*vdd} ac 1
vs2 s2 0 dc {0.45*vdd}
vout2 out2 0 dc {0.45*vdd} ac 0

xfilter sum out1 s2 out2 rst rstb vdd 0 yelmon_loopfilter

.control
set num_threads=1

* read C1 from the current into SUM and R2 from that into S2, both driven from OUT1
ac lin 1 100k 100k
let c1_f = imag(i(vsum))/(2*pi*100k)
let r2_ohm = 1/real(i(vs2))
print c1_f r2_ohm

* read Rz2 and C2 from the impedance between OUT2 and S2 near the loop zero
alter vout1 acmag=0
alter vout2 acmag=1
ac lin 1 1meg 1meg
let z = 1/i(vs2)
let rz2_ohm = real(z)
let c2_f = -1/(2*pi*1meg*imag(z))
print rz2_ohm c2_f
let filter_done = 1
print filter_done
.endc

.end
