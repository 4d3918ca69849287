* yelmon transfer with the clock high for 24.9 and 25.1 ns

.include benches/common/transfer.inc

.control
set num_threads=1
save v(OUT1) v(IREF) v(VCM1) v(VDD)

* list the cases: 20 and 180 uA in normal mode, at each high time
compose case_high values 24.9e-9 24.9e-9 25.1e-9 25.1e-9
compose case_iin values 20e-6 180e-6 20e-6 180e-6
compose case_hi values 0 1 0 1
let density = vector(4)
let out1_low = vector(4)
let out1_high = vector(4)
let failures = 0
let index = 0

repeat 4
  * set the case and start from its operating point
  let value = case_high[index]
  alterparam high = $&value
  let value = case_iin[index]
  alterparam iin = $&value
  let value = case_hi[index]
  alterparam hi = $&value
  set hi_now = "$&value"
  reset

  * choose the lead-in pulses from OUT1 under reset, which the summing node's sink current pulls
  * up through the reset switch: each clock adds about 0.1 V times the density, each pulse -0.1 V;
  * aim at 0.59 V, or 0.48 V where the gap clock that follows adds about 0.08 V and the high
  * densities climb up to 0.07 V over the two groups
  op
  let lead_pulses = floor((v(OUT1) + 0.18 + 0.64*$hi_now - 0.59 + 0.11*$hi_now)/0.1 + 0.5)
  let lead_pulses = max(0, min(10, lead_pulses))
  set lead_text = "$&lead_pulses"
  let lead_time = (10 - lead_pulses)*50n + 35n - 500n*(lead_pulses eq 0)
  let lead_on = lead_pulses gt 0
  alterparam lead_time = $&lead_time
  alterparam lead_on = $&lead_on
  reset
  tran 1n 2u

  * sample OUT1 where the last pulse has settled: at the end of a group's last clock for hi = 0,
  * at the end of its gap clock for hi = 1
  let offset = -5n + 50n*$hi_now
  let t_a = 17*50n + offset
  let t_b = 29*50n + offset
  let t_c = 39*50n + offset
  let out1_a = 99
  let out1_b = 99
  let out1_c = 99
  meas tran out1_a find v(OUT1) at=$&t_a
  meas tran out1_b find v(OUT1) at=$&t_b
  meas tran out1_c find v(OUT1) at=$&t_c
  meas tran out1_min min v(OUT1) from=$&t_a to=$&t_c
  meas tran out1_max max v(OUT1) from=$&t_a to=$&t_c
  let missed = 0
  if out1_a gt 10 | out1_b gt 10 | out1_c gt 10
    let missed = 1
  end

  * find the slopes per clock at densities 1/6 and 1/5 (5/6 and 4/5 for hi = 1); the density
  * that would give zero slope balances the input, and C1 cancels
  let slope_a = (out1_b - out1_a)/12
  let slope_b = (out1_c - out1_b)/10
  let p_a = 1/6 + (4/6)*$hi_now
  let p_b = 1/5 + (3/5)*$hi_now
  let d_now = (p_b*slope_a - p_a*slope_b)/(slope_a - slope_b)
  let step_mv = (slope_a - slope_b)/(p_b - p_a)*1e3
  let ramp_mv = step_mv*d_now
  echo "case $&index: $lead_text lead-in pulses, density $&d_now, pulse step $&step_mv mV, input ramp $&ramp_mv mV a clock, OUT1 $&out1_min to $&out1_max V"
  set d_text = "$&d_now"
  set low_text = "$&out1_min"
  set high_text = "$&out1_max"
  set missed_text = "$&missed"

  * keep the results in the constant plot, which outlives each transient
  setplot const
  let density[index] = $d_text
  let out1_low[index] = $low_text
  let out1_high[index] = $high_text
  let failures = failures + $missed_text
  let index = index + 1
end

* check that OUT1 stayed inside the first integrator's linear range
let out1_min_v = vecmin(out1_low)
let out1_max_v = vecmax(out1_high)
echo "out1_min_v = $&out1_min_v"
echo "out1_max_v = $&out1_max_v"
if out1_min_v lt 0.3 | out1_max_v gt 0.8
  let failures = failures + 1
  echo "transfer_duty: OUT1 left 0.3 to 0.8 V, no figures"
end

* find the gain error at each high time, and its change per 100 ps
let d10 = density[0]
let d90 = density[1]
let gain_short = ((d90 - d10)/0.8/0.8 - 1)*100
let offset_short = (d10 - 0.1*(d90 - d10)/0.8 - 0.1)/0.8*100
let d10 = density[2]
let d90 = density[3]
let gain_long = ((d90 - d10)/0.8/0.8 - 1)*100
let offset_long = (d10 - 0.1*(d90 - d10)/0.8 - 0.1)/0.8*100
let gain_per_100ps_pct = (gain_long - gain_short)/2

if failures = 0
  echo "clock high for 24.9 ns"
  echo "gain_error_pct = $&gain_short"
  echo "offset_pct = $&offset_short"
  echo "clock high for 25.1 ns"
  echo "gain_error_pct = $&gain_long"
  echo "offset_pct = $&offset_long"
  echo "gain_per_100ps_pct = $&gain_per_100ps_pct"
else
  echo "transfer_duty: $&failures failed checks, no figures"
end
.endc
.end
