// Decision windows and same-sign runs of the phase detector.

`timescale 1ns / 1ps

module cayfab_lock_detect (
  input  logic clk_ref,
  input  logic rst_ref,
  input  logic clear,
  input  logic decision_valid,
  input  logic decision_early,
  output logic window_done,      // one cycle at the end of each 32-decision window
  output logic window_balanced,  // 8 to 24 early decisions in that window
  output logic long_run          // 128 decisions of one sign in a row
);

  localparam int WINDOW = 32;
  localparam int EARLY_MIN = 8;
  localparam int EARLY_MAX = 24;
  localparam int RUN_LIMIT = 128;

  logic [4:0] decisions;
  logic [5:0] early_count;
  logic [5:0] early_total;
  logic [7:0] run_length;
  logic       last_early;

  assign early_total = early_count + 6'(decision_early);

  assign long_run = run_length == 8'(RUN_LIMIT);

  always_ff @(posedge clk_ref or posedge rst_ref) begin
    if (rst_ref) begin
      decisions       <= '0;
      early_count     <= '0;
      window_done     <= 1'b0;
      window_balanced <= 1'b0;
      run_length      <= '0;
      last_early      <= 1'b0;
    end else if (clear) begin
      decisions       <= '0;
      early_count     <= '0;
      window_done     <= 1'b0;
      window_balanced <= 1'b0;
      run_length      <= '0;
    end else begin
      window_done <= 1'b0;
      if (decision_valid) begin

        // WINDOW OF 32
        decisions <= decisions + 5'd1;
        if (decisions == 5'(WINDOW - 1)) begin
          window_done     <= 1'b1;
          window_balanced <= early_total >= 6'(EARLY_MIN) && early_total <= 6'(EARLY_MAX);
          early_count     <= '0;
        end else begin
          early_count <= early_total;
        end

        // RUN OF ONE SIGN
        last_early <= decision_early;
        if (run_length == 8'd0 || decision_early != last_early)
          run_length <= 8'd1;
        else if (run_length != 8'(RUN_LIMIT))
          run_length <= run_length + 8'd1;
      end
    end
  end

endmodule
