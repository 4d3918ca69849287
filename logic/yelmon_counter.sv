// yelmon test counter
`timescale 1ns/1ps

module yelmon_counter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        bitstream,
  input  logic [12:0] lim_lo,
  input  logic [12:0] lim_hi,
  output logic [12:0] count,
  output logic        done,
  output logic        pass
);

  localparam int SETTLE_CLOCKS = 64;
  localparam int WINDOW_CLOCKS = 4096;

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    SUM,
    FINISHED
  } state_t;

  state_t      state;
  logic [11:0] timer;
  logic [12:0] total;
  logic        last_clock;

  // Add the bit of this clock to the running count
  assign total = count + {12'd0, bitstream};

  // Mark the clock that ends the wait or the window
  always_comb begin
    case (state)
      SETTLE:  last_clock = (timer == 12'(SETTLE_CLOCKS - 1));
      SUM:     last_clock = (timer == 12'(WINDOW_CLOCKS - 1));
      default: last_clock = 1'b0;
    endcase
  end

  // Sequence the measurement
  // A START that is sampled high abandons any measurement in progress and begins a new wait,
  // so the tester never has to know the counter's state before it starts one.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
      count <= '0;
      done  <= 1'b0;
      pass  <= 1'b0;
    end else if (start) begin
      state <= SETTLE;
      timer <= '0;
      count <= '0;
      done  <= 1'b0;
      pass  <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          timer <= last_clock ? '0 : timer + 12'd1;
          if (last_clock) state <= SUM;
        end

        SUM: begin
          count <= total;
          timer <= timer + 12'd1;
          if (last_clock) begin
            state <= FINISHED;
            done  <= 1'b1;
            pass  <= (total >= lim_lo) && (total <= lim_hi);
          end
        end

        default: ;
      endcase
    end
  end

endmodule
