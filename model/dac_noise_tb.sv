// yelmon DAC noise generator run
`timescale 1ns/1ps

module dac_noise_tb;

  localparam real HALF_PERIOD = 25e-9;
  localparam int STEPS = 11;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic bitstream;
  real iin = 100e-6;

  integer halves = 1024;
  string out_path = "dac_noise.txt";
  integer handle;
  real dt, flicker, smooth, white;

  // The model stays in reset with the clock stopped, so only the calls below step its generators
  yelmon_loop dut (.clk(clk), .rst(rst), .test(1'b0), .tsel(1'b0), .iin(iin), .bitstream(bitstream));

  initial begin
    void'($value$plusargs("halves=%d", halves));
    void'($value$plusargs("out=%s", out_path));
    #1;
    handle = $fopen(out_path, "w");
    if (handle == 0)
      $fatal(1, "dac_noise_tb: cannot write %s", out_path);

    // Step the generators as advance() does over each half period: flicker once, the rest each step
    dt = HALF_PERIOD / STEPS;
    repeat (halves) begin
      flicker = dut.step_flicker(1'b1, dut.dac_sum_flicker, HALF_PERIOD);
      repeat (STEPS) begin
        smooth = dut.step_dac_noise(dt);
        white = dut.white(dut.dac_sum_white, dt);
        $fwrite(handle, "%.6e %.6e %.6e\n", flicker, smooth, white);
      end
    end
    $fclose(handle);
    $display("dac_noise_tb: %0d steps of %.4f ns", halves * STEPS, dt * 1e9);
    $finish;
  end

endmodule
