// yelmon loop model
`timescale 1ns/1ps

module yelmon_loop (
  input  logic clk,
  input  logic rst,
  input  logic test,
  input  logic tsel,
  input  real  iin,
  output logic bitstream
);

  // Design values, and block figures at tt where the plan gives none; +loop_params replaces them
  real period            = 50e-9;
  real high_time         = 25e-9;
  real vdd               = 1.2;
  real vcm1              = 0.42;
  real vcm2              = 0.54;
  real sink_gain         = 0.125;
  real sink_offset       = 3.125e-6;
  real sink_curvature    = 0.0;
  real sum_conductance   = 1e-7;
  real mirror_pole_hz    = 1e6;
  real test_current_low  = 20e-6;
  real test_current_high = 180e-6;
  real dac_charge        = 62.5e-6 * 25e-9;
  real dac_late_charge   = 88e-15;
  real c1                = 15e-12;
  real c2                = 2e-12;
  real r2                = 100e3;
  real rz2               = 60e3;
  real ota1_gain         = 5000.0;
  real ota2_gain         = 20.0;
  real ota1_unity_hz     = 53e6;
  real ota2_unity_hz     = 64e6;
  real s2_follow         = 0.039;
  real latch_offset      = 0.0;
  real reset_offset      = 0.03;
  real reset_gain        = 200.0;
  real reset_curvature   = 0.0;

  // Noise defaults: the fits of the block runs at tt, the input's at IIN and the DAC's at SUM
  real noise_white       = 2.6e-22;
  real noise_flicker     = 1.26e-18;
  real dac_sum_white     = 8.4e-24;
  real dac_sum_flicker   = 1.28e-19;
  real dac_sum_pole      = 4.17e-23;
  real dac_sum_pole_hz   = 1.38e5;
  real dac_sum_rise      = 3.51e-23;
  real dac_sum_rise_hz   = 1.77e7;

  // Integration step and the flicker generator's poles
  localparam real MAX_STEP = 2.5e-9;
  // Span of the late charge after the falling edge. Its length hardly matters, because the next
  // decision is 50 ns later.
  localparam real LATE_TIME = 2e-9;
  localparam int POLES = 12;
  localparam real LOWEST_POLE_HZ = 10.0;
  localparam real POLE_RATIO = 3.1622776601683795;
  localparam real PI = 3.141592653589793;

  // State of the loop
  real out1;
  real out1_seen;
  real charge2_v;
  real out2;
  real out2_target;
  real late_start;
  real mirror_current;
  real input_flicker [0:POLES-1];
  real dac_flicker [0:POLES-1];
  real dac_pole_state;
  real dac_rise_state;
  real last_time;
  real last_iin;
  logic clk_level;
  logic rst_level;
  logic decision;
  logic noise_on;
  integer seed;

  initial begin
    string path;
    integer value;

    noise_on = 0;
    seed = 1;
    if ($value$plusargs("loop_params=%s", path))
      read_parameters(path);
    if ($value$plusargs("loop_noise=%d", value))
      noise_on = value != 0;
    if ($value$plusargs("loop_seed=%d", value))
      seed = value;

    for (int k = 0; k < POLES; k++) begin
      input_flicker[k] = 0.0;
      dac_flicker[k] = 0.0;
    end
    dac_pole_state = 0.0;
    dac_rise_state = 0.0;
    mirror_current = sink_gain * iin;
    last_time = 0.0;
    last_iin = iin;
    clk_level = clk;
    rst_level = 1'b1;
    hold_reset();
  end

  // Parameter file: one name and value a line, '#' starts a comment
  task automatic read_parameters(input string path);
    integer handle, fields;
    string line, name;
    real value;

    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "yelmon_loop: cannot open %s", path);
    while (!$feof(handle)) begin
      if ($fgets(line, handle) == 0)
        break;
      if (is_blank(line))
        continue;
      fields = $sscanf(line, "%s %f", name, value);
      if (fields != 2)
        $fatal(1, "yelmon_loop: unreadable line in %s: %s", path, line);
      set_parameter(name, value);
    end
    $fclose(handle);
  endtask

  function automatic bit is_blank(input string line);
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == "#")
        return 1;
      if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r")
        return 0;
    end
    return 1;
  endfunction

  task automatic set_parameter(input string name, input real value);
    if (name == "period") period = value;
    else if (name == "high_time") high_time = value;
    else if (name == "vdd") vdd = value;
    else if (name == "vcm1") vcm1 = value;
    else if (name == "vcm2") vcm2 = value;
    else if (name == "sink_gain") sink_gain = value;
    else if (name == "sink_offset") sink_offset = value;
    else if (name == "sink_curvature") sink_curvature = value;
    else if (name == "sum_conductance") sum_conductance = value;
    else if (name == "mirror_pole_hz") mirror_pole_hz = value;
    else if (name == "test_current_low") test_current_low = value;
    else if (name == "test_current_high") test_current_high = value;
    else if (name == "dac_charge") dac_charge = value;
    else if (name == "dac_late_charge") dac_late_charge = value;
    else if (name == "c1") c1 = value;
    else if (name == "c2") c2 = value;
    else if (name == "r2") r2 = value;
    else if (name == "rz2") rz2 = value;
    else if (name == "ota1_gain") ota1_gain = value;
    else if (name == "ota2_gain") ota2_gain = value;
    else if (name == "ota1_unity_hz") ota1_unity_hz = value;
    else if (name == "ota2_unity_hz") ota2_unity_hz = value;
    else if (name == "s2_follow") s2_follow = value;
    else if (name == "latch_offset") latch_offset = value;
    else if (name == "reset_offset") reset_offset = value;
    else if (name == "reset_gain") reset_gain = value;
    else if (name == "reset_curvature") reset_curvature = value;
    else if (name == "noise_white") noise_white = value;
    else if (name == "noise_flicker") noise_flicker = value;
    else if (name == "dac_sum_white") dac_sum_white = value;
    else if (name == "dac_sum_flicker") dac_sum_flicker = value;
    else if (name == "dac_sum_pole") dac_sum_pole = value;
    else if (name == "dac_sum_pole_hz") dac_sum_pole_hz = value;
    else if (name == "dac_sum_rise") dac_sum_rise = value;
    else if (name == "dac_sum_rise_hz") dac_sum_rise_hz = value;
    else $fatal(1, "yelmon_loop: unknown parameter %s", name);
  endtask

  // Reset: both capacitors shorted, latch at 0, DAC on the dump node
  // OTA1 feeds the current sunk from SUM through the reset switch, so OUT1 sits above VCM1 by the
  // switch's drop, which grows with the input current.
  function automatic real reset_level(input real current);
    return vcm1 + reset_offset + reset_gain * current + reset_curvature * current * current;
  endfunction

  task automatic hold_reset();
    out1 = reset_level(test ? (tsel ? test_current_high : test_current_low) : iin);
    out1_seen = out1;
    charge2_v = 0.0;
    out2 = vcm2 + out2_swing(out1 - vcm2, 0.0);
    out2_target = out2;
    late_start = -1.0;
    decision = 1'b0;
    bitstream = 1'b0;
  endtask

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1048576) / 1048576.0;
  endfunction

  // Flicker noise: one-pole sources a half decade apart, each with variance K*ln(ratio)
  function automatic real step_flicker(input bit dac, input real coefficient, input real dt);
    real pole, decay, sigma, sum;
    sum = 0.0;
    if (coefficient <= 0.0)
      return 0.0;
    pole = LOWEST_POLE_HZ;
    sigma = $sqrt(coefficient * $ln(POLE_RATIO));
    for (int k = 0; k < POLES; k++) begin
      decay = $exp(-2.0 * PI * pole * dt);
      if (dac) begin
        dac_flicker[k] = decay * dac_flicker[k] + $sqrt(1.0 - decay * decay) * sigma * gaussian();
        sum += dac_flicker[k];
      end else begin
        input_flicker[k] = decay * input_flicker[k] + $sqrt(1.0 - decay * decay) * sigma * gaussian();
        sum += input_flicker[k];
      end
      pole *= POLE_RATIO;
    end
    return sum;
  endfunction

  // White noise held over one step of dt: variance S/(2 dt) for a one-sided density S
  function automatic real white(input real density, input real dt);
    if (density <= 0.0)
      return 0.0;
    return $sqrt(density / (2.0 * dt)) * gaussian();
  endfunction

  // DAC noise at SUM, one-pole and rise parts: the mean current over a step of dt
  // Both parts are drawn as their exact means over the step, because the rise part lives near the
  // clock's harmonics, where a value held over a step would be wrong. The rise s/(s + w) of white
  // noise is the derivative of a one-pole process over w, so its mean is the process's change over
  // w*dt. The one-pole part's mean is the white drive's mean less that same change.
  function automatic real step_dac_noise(input real dt);
    real omega, decay, drive, tail, spread, previous, value;
    value = 0.0;

    // one-pole part: drive mean and end state drawn jointly
    if (dac_sum_pole > 0.0) begin
      omega = 2.0 * PI * dac_sum_pole_hz;
      decay = $exp(-omega * dt);
      drive = $sqrt(dac_sum_pole * dt / 2.0) * gaussian();
      spread = dac_sum_pole * (1.0 - decay * decay) / (4.0 * omega)
             - (1.0 - decay) * (1.0 - decay) / (omega * omega * dt) * dac_sum_pole / 2.0;
      tail = (1.0 - decay) / (omega * dt) * drive + $sqrt(spread > 0.0 ? spread : 0.0) * gaussian();
      previous = dac_pole_state;
      dac_pole_state = decay * previous + omega * tail;
      value += (drive - (dac_pole_state - previous) / omega) / dt;
    end

    // rise part
    if (dac_sum_rise > 0.0) begin
      omega = 2.0 * PI * dac_sum_rise_hz;
      decay = $exp(-omega * dt);
      previous = dac_rise_state;
      dac_rise_state = decay * previous
                     + $sqrt((1.0 - decay * decay) * dac_sum_rise * omega / 4.0) * gaussian();
      value += (dac_rise_state - previous) / (omega * dt);
    end
    return value;
  endfunction

  // OTA2 as a transconductor: its input S2 moves by s2_follow = 1/(1 + gm2 R2) of OUT1's swing
  // besides OUT2's swing over the gain, so the zero's step shrinks
  function automatic real out2_swing(input real swing1, input real charge);
    real ratio;
    ratio = rz2 / r2;
    return -((ratio - (1.0 + ratio) * s2_follow) * swing1 + charge)
           / (1.0 + (1.0 + ratio) * (1.0 - s2_follow) / ota2_gain);
  endfunction

  function automatic real s2_swing(input real swing1, input real swing2);
    return s2_follow * swing1 - (1.0 - s2_follow) * swing2 / ota2_gain;
  endfunction

  // One-pole lag over a step of dt, exact for an input that ramps from start to stop
  function automatic real lag_ramp(input real lagged, input real start, input real stop,
                                   input real decay, input real tau, input real dt);
    return stop + decay * (lagged - start) - (stop - start) * tau / dt * (1.0 - decay);
  endfunction

  // Integrate the loop from the last event to now, with the clock and reset as they were
  task automatic advance(input real now);
    real span, dt, fraction, input_current, noise_current, dac_current, dac_noise;
    real target, sum_error, into_sum, branch2, ideal_out2;
    real mirror_decay, lag1, lag2, tau1, tau2, flicker_in, flicker_dac, swing1, swing2;
    real out1_start, target2_start, step_start, late_overlap;
    int steps;
    logic dac_on;

    span = now - last_time;
    if (span <= 0.0)
      return;
    steps = $rtoi(span / MAX_STEP) + 1;
    dt = span / steps;
    dac_on = clk_level && decision && !rst_level;

    mirror_decay = $exp(-2.0 * PI * mirror_pole_hz * dt);
    tau1 = 1.0 / (2.0 * PI * ota1_unity_hz);
    tau2 = 1.0 / (2.0 * PI * ota2_unity_hz);
    lag1 = $exp(-dt / tau1);
    lag2 = $exp(-dt / tau2);

    // Flicker sources change slowly: one draw per event
    flicker_in = 0.0;
    flicker_dac = 0.0;
    if (noise_on) begin
      flicker_in = step_flicker(1'b0, noise_flicker, span);
      flicker_dac = step_flicker(1'b1, dac_sum_flicker, span);
    end

    for (int n = 1; n <= steps; n++) begin
      fraction = real'(n) / steps;

      // Input: the photodiode or a test current, through the mirror and its gate-line pole
      if (test)
        input_current = tsel ? test_current_high : test_current_low;
      else
        input_current = last_iin + fraction * (iin - last_iin);
      noise_current = noise_on ? flicker_in + white(noise_white, dt) : 0.0;
      target = sink_gain * (input_current + noise_current)
             + sink_curvature * input_current * input_current;
      mirror_current = target + mirror_decay * (mirror_current - target);

      // DAC pulse in the high phase after a 1; its noise runs every step and the pulse gates it
      dac_noise = noise_on ? step_dac_noise(dt) : 0.0;
      dac_current = 0.0;
      if (dac_on) begin
        if (noise_on)
          dac_noise += flicker_dac + white(dac_sum_white, dt);
        dac_current = dac_charge / high_time + dac_noise;
      end

      // Late part of the pulse, which reaches C1 after the decision
      if (dac_on)
        dac_current -= dac_late_charge / high_time;
      step_start = last_time + (n - 1) * dt;
      if (late_start >= 0.0) begin
        late_overlap = ((step_start + dt < late_start + LATE_TIME) ? step_start + dt : late_start + LATE_TIME)
                     - ((step_start > late_start) ? step_start : late_start);
        if (late_overlap > 0.0)
          dac_current += dac_late_charge / LATE_TIME * late_overlap / dt;
      end

      // First integrator: charge on C1, and the current lost into SUM's conductance
      sum_error = -(out1 - vcm2) / ota1_gain;
      into_sum = dac_current - mirror_current - sink_offset - sum_conductance * sum_error;
      out1_start = out1;
      if (rst_level)
        out1 = reset_level(input_current);
      else
        out1 = out1 - into_sum / c1 * dt;
      out1_seen = lag_ramp(out1_seen, out1_start, out1, lag1, tau1, dt);

      // Second integrator: R2 into Rz2 and C2, with S2 off VCM2 as OTA2's transconductance sets it
      swing1 = out1_seen - vcm2;
      swing2 = out2_swing(swing1, charge2_v);
      branch2 = (swing1 - s2_swing(swing1, swing2)) / r2;
      if (rst_level)
        charge2_v = 0.0;
      else
        charge2_v = charge2_v + branch2 / c2 * dt;
      ideal_out2 = vcm2 + swing2;
      target2_start = out2_target;
      out2_target = ideal_out2;
      out2 = lag_ramp(out2, target2_start, ideal_out2, lag2, tau2, dt);
    end

    last_time = now;
    last_iin = iin;
  endtask

  // Events: both clock edges and the reset's
  always @(clk or rst) begin
    advance($realtime * 1e-9);

    // Decide on the falling edge, for the next high phase
    if (clk_level && !clk) begin
      if (decision && !rst_level)
        late_start = $realtime * 1e-9;
      if (rst_level)
        decision = 1'b0;
      else
        decision = (vcm2 - out2) > latch_offset;
      bitstream <= decision;
    end

    if (rst)
      hold_reset();
    clk_level = clk;
    rst_level = rst;
  end

endmodule
