// yelmon loop model run
`timescale 1ns/1ps

module loop_tb;

  localparam real PERIOD_NS = 50.0;
  localparam real HIGH_NS = 25.0;
  localparam real PI = 3.141592653589793;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic test = 1'b0;
  logic tsel = 1'b0;
  real iin = 0.0;
  logic bitstream;

  integer clocks = 512;
  integer release_clocks = 16;
  real iin_dc = 100e-6;
  real iin_amplitude = 0.0;
  real iin_hz = 0.0;
  string bits_path = "bits.txt";
  integer bits_file;
  integer ones = 0;
  integer value;

  yelmon_loop dut (.clk(clk), .rst(rst), .test(test), .tsel(tsel), .iin(iin), .bitstream(bitstream));

  // Clock: high for 25 ns from each period's start
  always begin
    clk = 1'b1;
    #(HIGH_NS);
    clk = 1'b0;
    #(PERIOD_NS - HIGH_NS);
  end

  // Input current, sampled every 2.5 ns
  always begin
    iin = iin_dc + iin_amplitude * $sin(2.0 * PI * iin_hz * $realtime * 1e-9);
    #2.5;
  end

  initial begin
    // Read the run's settings
    void'($value$plusargs("clocks=%d", clocks));
    void'($value$plusargs("iin_dc=%f", iin_dc));
    void'($value$plusargs("iin_amplitude=%f", iin_amplitude));
    void'($value$plusargs("iin_hz=%f", iin_hz));
    void'($value$plusargs("bits=%s", bits_path));
    if ($value$plusargs("test=%d", value)) test = value != 0;
    if ($value$plusargs("tsel=%d", value)) tsel = value != 0;
    bits_file = $fopen(bits_path, "w");
    if (bits_file == 0)
      $fatal(1, "loop_tb: cannot write %s", bits_path);

    // Release the reset a quarter period into a high phase, as the circuit's benches do
    #(release_clocks * PERIOD_NS + PERIOD_NS / 4.0);
    rst = 1'b0;

    // Write each decision from the first falling edge after the release
    @(negedge clk);
    repeat (clocks) begin
      #1;
      $fwrite(bits_file, "%0d\n", bitstream);
      ones += bitstream;
      @(negedge clk);
    end
    $fclose(bits_file);
    $display("loop_tb: %0d ones in %0d clocks", ones, clocks);
    $finish;
  end

endmodule
