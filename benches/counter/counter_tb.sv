// Counter testbench around the loop model
`timescale 1ns/1ps

module yelmon_counter_tb;

  localparam real PERIOD = 50.0;
  localparam int SETTLE_CLOCKS = 64;
  localparam int WINDOW_CLOCKS = 4096;
  localparam int LAST_EDGE = SETTLE_CLOCKS + WINDOW_CLOCKS;
  localparam int TAIL_CLOCKS = 8;
  localparam int PATTERN_ONES = 1234;
  localparam real FULL_SCALE_COUNTS = 0.8 * WINDOW_CLOCKS;
  localparam real TOLERANCE_COUNTS = 0.01 * FULL_SCALE_COUNTS;
  localparam int MARGIN_COUNTS = 16;

  typedef enum int {
    LOOP,
    REPLAY,
    PATTERN,
    PATTERN_INVERTED,
    ZEROS,
    ONES
  } source_t;

  logic        clk = 1'b0;
  logic        loop_rst = 1'b1;
  logic        test = 1'b1;
  logic        tsel = 1'b0;
  real         iin = 0.0;
  logic        loop_bit;
  logic        pattern_bit = 1'b0;
  logic        use_pattern = 1'b0;
  logic        bitstream;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [12:0] lim_lo = '0;
  logic [12:0] lim_hi = '0;
  logic [12:0] count;
  logic        done;
  logic        pass;

  int   failures = 0;
  logic record [1:LAST_EDGE + TAIL_CLOCKS];

  // Run the 20 MHz clock
  always #(PERIOD / 2.0) clk = ~clk;

  // Stop a run that hangs
  initial begin
    #50ms;
    $display("watchdog: the bench did not finish");
    $fatal(1);
  end

  yelmon_loop loop (
    .clk(clk),
    .rst(loop_rst),
    .test(test),
    .tsel(tsel),
    .iin(iin),
    .bitstream(loop_bit)
  );

  assign bitstream = use_pattern ? pattern_bit : loop_bit;

  yelmon_counter dut (
    .clk(clk),
    .rst_n(rst_n),
    .start(start),
    .bitstream(bitstream),
    .lim_lo(lim_lo),
    .lim_hi(lim_hi),
    .count(count),
    .done(done),
    .pass(pass)
  );

  // Count a failed check
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  // Give the bit that the bench drives before rising edge n after START
  function automatic logic stream(input source_t source, input int n);
    int k;
    logic bit_value;
    k = n - SETTLE_CLOCKS - 1;
    case (source)
      REPLAY:  return record[n];
      ZEROS:   return 1'b0;
      ONES:    return 1'b1;
      default: begin
        // Ones before the window and zeros after it, with the window's first bit 1 and its last 0,
        // so that the pattern and its inverse catch a window one clock off at either end.
        if (k < 0) bit_value = 1'b1;
        else if (k >= WINDOW_CLOCKS) bit_value = 1'b0;
        else bit_value = ((k * PATTERN_ONES) % WINDOW_CLOCKS) < PATTERN_ONES;
        return (source == PATTERN_INVERTED) ? !bit_value : bit_value;
      end
    endcase
  endfunction

  // Run one measurement from START to a few clocks past DONE
  task automatic measure(input source_t source, input int low, input int high, input int start_clocks,
                         output int reference, output int measured, output bit passed);
    int   n;
    logic sampled;
    reference = 0;
    measured = 0;
    passed = 1'b0;

    // Assert START for start_clocks rising edges
    @(negedge clk);
    #2;
    use_pattern = (source != LOOP);
    pattern_bit = 1'b0;
    lim_lo = 13'(low);
    lim_hi = 13'(high);
    start = 1'b1;
    repeat (start_clocks) @(posedge clk);
    #1;
    check(count == 0 && done == 1'b0 && pass == 1'b0, "COUNT, DONE and PASS cleared by START");

    // Step through the wait, the window and the tail
    for (n = 1; n <= LAST_EDGE + TAIL_CLOCKS; n++) begin
      @(negedge clk);
      #2;
      start = 1'b0;
      if (use_pattern) pattern_bit = stream(source, n);
      @(posedge clk);
      sampled = bitstream;
      if (source == LOOP) record[n] = sampled;
      if (n > SETTLE_CLOCKS && n <= LAST_EDGE) reference += sampled;
      #1;
      if (done !== (n >= LAST_EDGE)) check(1'b0, $sformatf("DONE is %b after clock %0d", done, n));
      if (n == LAST_EDGE) begin
        measured = count;
        passed = pass;
      end else if (n > LAST_EDGE) begin
        check(count == measured && pass === passed, "COUNT and PASS held after DONE");
      end
    end

    // Compare with the bench's own count and verdict
    check(measured == reference, $sformatf("COUNT %0d against the bench's %0d", measured, reference));
    check(passed == (low <= reference && reference <= high),
          $sformatf("PASS %b with limits %0d to %0d and %0d ones", passed, low, high, reference));
  endtask

  // Measure the loop in test mode, then replay its stream against limits at and beside its count
  task automatic loop_case(input logic select, input real density);
    int  reference, measured, replayed, low, high;
    real ideal;
    bit  passed;
    ideal = density * WINDOW_CLOCKS;
    low = $rtoi($ceil(ideal - TOLERANCE_COUNTS));
    high = $rtoi($floor(ideal + TOLERANCE_COUNTS));

    tsel = select;
    measure(LOOP, low, high, 1, reference, measured, passed);
    $display("loop TSEL %0d: COUNT %0d, bench %0d, ideal %.2f, error %.3f %%FS, PASS %0d", select, measured,
             reference, ideal, 100.0 * (measured - ideal) / FULL_SCALE_COUNTS, passed);
    check(measured >= ideal - TOLERANCE_COUNTS && measured <= ideal + TOLERANCE_COUNTS,
          $sformatf("loop TSEL %0d count %0d further than 1%% FS from %.2f", select, measured, ideal));
    check(passed == 1'b1, "PASS inside the 1% FS limits");

    limits_case(REPLAY, reference);
  endtask

  // Judge PASS around, at and one count beside a known count
  task automatic limits_case(input source_t source, input int ones);
    int reference, measured;
    bit passed;
    measure(source, ones - MARGIN_COUNTS, ones + MARGIN_COUNTS, 1, reference, measured, passed);
    check(passed == 1'b1, $sformatf("PASS with limits around %0d", ones));
    measure(source, ones, ones, 1, reference, measured, passed);
    check(passed == 1'b1, $sformatf("PASS with both limits at %0d", ones));
    measure(source, ones + 1, ones + MARGIN_COUNTS, 1, reference, measured, passed);
    check(passed == 1'b0, $sformatf("no PASS with LIM_LO one above %0d", ones));
    measure(source, ones - MARGIN_COUNTS, ones - 1, 1, reference, measured, passed);
    check(passed == 1'b0, $sformatf("no PASS with LIM_HI one below %0d", ones));
    check(measured == ones, $sformatf("COUNT %0d against the known %0d", measured, ones));
    $display("%s: COUNT %0d, PASS checked at and beside it", source.name(), measured);
  endtask

  // Judge a stream of known count against limits that take it and limits that miss it by one
  task automatic edge_case(input source_t source, input int ones);
    int reference, measured;
    bit passed;
    measure(source, ones, ones, 1, reference, measured, passed);
    check(measured == ones && passed == 1'b1, $sformatf("COUNT %0d and PASS %b for %0d ones", measured, passed, ones));
    measure(source, ones == 0 ? 1 : 0, ones == 0 ? 8191 : ones - 1, 1, reference, measured, passed);
    check(measured == ones && passed == 1'b0, $sformatf("no PASS for %0d ones outside the limits", ones));
    $display("%s: COUNT %0d, PASS checked at and beside it", source.name(), measured);
  endtask

  // Start a measurement for one clock with ones on the stream
  task automatic start_on_ones();
    use_pattern = 1'b1;
    pattern_bit = 1'b1;
    @(negedge clk);
    #2;
    start = 1'b1;
    @(negedge clk);
    #2;
    start = 1'b0;
  endtask

  initial begin
    int reference, measured, n;
    bit passed;

    // Reset the loop inside a high phase and the counter across a few clocks
    $display("reset");
    repeat (4) @(posedge clk);
    #10;
    loop_rst = 1'b0;
    @(negedge clk);
    #2;
    rst_n = 1'b1;
    @(posedge clk);
    #1;
    check(count == 0 && done == 1'b0 && pass == 1'b0, "outputs cleared by reset");

    // Test mode at 10% and 90% of full scale through the loop model
    loop_case(1'b0, 0.18);
    loop_case(1'b1, 0.82);

    // Streams of known count from the bench
    limits_case(PATTERN, PATTERN_ONES);
    limits_case(PATTERN_INVERTED, WINDOW_CLOCKS - PATTERN_ONES);
    edge_case(ZEROS, 0);
    edge_case(ONES, WINDOW_CLOCKS);

    // Hold START for three clocks, so the wait counts from the last of them
    measure(PATTERN, 0, 8191, 3, reference, measured, passed);
    check(measured == PATTERN_ONES, "COUNT after a START held for three clocks");
    $display("START held for three clocks: COUNT %0d", measured);

    // Abandon a measurement by a START inside the window
    start_on_ones();
    repeat (2000) @(posedge clk);
    check(done == 1'b0, "no DONE halfway through a window");
    measure(PATTERN, PATTERN_ONES, PATTERN_ONES, 1, reference, measured, passed);
    check(measured == PATTERN_ONES && passed == 1'b1, "COUNT and PASS after a START inside the window");
    $display("START inside the window: COUNT %0d, PASS %0d", measured, passed);

    // Reset inside the window with ones on the stream, then measure again
    start_on_ones();
    repeat (1000) @(posedge clk);
    #2;
    rst_n = 1'b0;
    #1;
    check(count == 0 && done == 1'b0 && pass == 1'b0, "outputs cleared by reset inside the window");
    repeat (3) @(negedge clk);
    #2;
    rst_n = 1'b1;
    // Keep the ones coming for longer than a measurement, with START low
    repeat (4200) @(posedge clk);
    #1;
    check(count == 0 && done == 1'b0 && pass == 1'b0, "counter idle after reset");
    measure(ONES, WINDOW_CLOCKS, WINDOW_CLOCKS, 1, reference, measured, passed);
    check(measured == WINDOW_CLOCKS && passed == 1'b1, "COUNT and PASS after a reset inside the window");
    $display("reset inside the window: COUNT %0d, PASS %0d", measured, passed);

    $display("counter failures %0d", failures);
    $finish;
  end

endmodule
