* yelmon transfer: gain, offset and test currents on the first integrator

.include benches/common/transfer.inc

.control
set num_threads=1
save v(OUT1) v(IREF) v(VCM1) v(VDD)

* list the cases: normal mode at 20 and 180 uA, test mode low and high
* The photocurrent is off in test mode, where the pin shunt takes it.
compose case_iin values 20e-6 180e-6 0 0
compose case_test values 0 0 1 1
compose case_tsel values 0 0 0 1
compose case_hi values 0 1 0 1
let density = vector(4)
let out1_low = vector(4)
let out1_high = vector(4)
let failures = 0
let index = 0

repeat 4
  * set the case and start from its operating point
  let value = case_iin[index]
  alterparam iin = $&value
  let value = case_test[index]
  alterparam test = $&value
  let value = case_tsel[index]
  alterparam tsel = $&value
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
  echo "transfer: OUT1 left 0.3 to 0.8 V, no figures"
end

* fit the line through 10% and 90% of full scale
let d10 = density[0]
let d90 = density[1]
let slope = (d90 - d10)/0.8
let intercept = d10 - 0.1*slope
let gain_error_pct = (slope/0.8 - 1)*100
let offset_pct = (intercept - 0.1)/0.8*100

* compare the test-mode readings with the external input at the same nominal current
let dlo = density[2]
let dhi = density[3]
let test_lo_err_pct = (dlo - 0.18)/0.8*100
let test_hi_err_pct = (dhi - 0.82)/0.8*100
let test_current_lo_pct = (dlo - d10)/0.8*100
let test_current_hi_pct = (dhi - d90)/0.8*100

if failures = 0
  echo "d10 = $&d10"
  echo "d90 = $&d90"
  echo "dlo = $&dlo"
  echo "dhi = $&dhi"
  echo "gain_error_pct = $&gain_error_pct"
  echo "offset_pct = $&offset_pct"
  echo "test_lo_err_pct = $&test_lo_err_pct"
  echo "test_hi_err_pct = $&test_hi_err_pct"
  echo "test_current_lo_pct = $&test_current_lo_pct"
  echo "test_current_hi_pct = $&test_current_hi_pct"
else
  echo "transfer: $&failures failed checks, no figures"
end
.endc
.end
