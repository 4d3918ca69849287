// Counter reset test
`timescale 1ns/1ps

module yelmon_counter_reset_tb;

  localparam real PERIOD = 50.0;

  logic        clk = 1'b0;
  logic        clock_on = 1'b1;
  logic        rst_n = 1'bx;
  logic        start = 1'bx;
  logic        bitstream = 1'bx;
  logic [12:0] lim_lo = 'x;
  logic [12:0] lim_hi = 'x;
  logic [12:0] count;
  logic        done;
  logic        pass;

  logic watching = 1'b0;
  int   unknown_outputs = 0;
  int   samples = 0;

  // Run the clock while clock_on is set
  always #(PERIOD / 2.0) if (clock_on) clk = ~clk;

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

  // Count every output bit that is x or z
  task automatic inspect(input string phase);
    int bad;
    bad = 0;
    for (int i = 0; i < 13; i++) if ($isunknown(count[i])) bad++;
    if ($isunknown(done)) bad++;
    if ($isunknown(pass)) bad++;
    samples++;
    if (bad > 0) begin
      unknown_outputs += bad;
      $display("unknown at %.3f us (%s): count %b done %b pass %b", $realtime / 1000.0, phase, count, done, pass);
    end
  endtask

  // Sample the outputs after every clock edge once reset has been asserted
  always @(clk) begin
    #1;
    if (watching) inspect("clocked");
  end

  // Drive the data inputs known or unknown
  task automatic drive_inputs(input bit known);
    if (known) begin
      start = 1'b0;
      bitstream = 1'b1;
      lim_lo = 13'd100;
      lim_hi = 13'd200;
    end else begin
      start = 1'bx;
      bitstream = 1'bx;
      lim_lo = 'x;
      lim_hi = 'x;
    end
  endtask

  // Power up, reset and run a case
  task automatic reset_case(input string name, input bit known_before, input bit known_after,
                            input bit clock_in_reset);
    $display("case: %s", name);
    watching = 1'b0;
    clock_on = 1'b1;
    rst_n = 1'bx;
    drive_inputs(known_before);
    repeat (5) @(posedge clk);

    // Assert reset after a falling edge, with the clock stopped if the case asks
    @(negedge clk);
    #5;
    if (!clock_in_reset) clock_on = 1'b0;
    rst_n = 1'b0;
    #1;
    watching = 1'b1;
    inspect("reset asserted");
    #200;
    inspect("in reset");
    clock_on = 1'b1;
    repeat (3) @(posedge clk);

    // Release reset with START low, and the other inputs as the case asks
    @(negedge clk);
    #5;
    start = 1'b0;
    if (known_after) drive_inputs(1'b1);
    rst_n = 1'b1;
    repeat (200) @(posedge clk);
    #1;
    inspect("idle after reset");
  endtask

  initial begin
    reset_case("inputs known before reset", 1'b1, 1'b1, 1'b1);
    reset_case("inputs unknown before reset", 1'b0, 1'b1, 1'b1);
    reset_case("inputs unknown before reset, clock stopped in reset", 1'b0, 1'b1, 1'b0);
    reset_case("inputs unknown through reset, only START known after it", 1'b0, 1'b0, 1'b1);

    // Run a whole measurement with known inputs
    $display("case: measurement after reset");
    drive_inputs(1'b1);
    @(negedge clk);
    #5;
    start = 1'b1;
    @(negedge clk);
    #5;
    start = 1'b0;
    repeat (4200) @(posedge clk);
    #1;
    inspect("after a measurement");

    $display("samples %0d", samples);
    $display("counter unknown_outputs %0d", unknown_outputs);
    $finish;
  end

endmodule
