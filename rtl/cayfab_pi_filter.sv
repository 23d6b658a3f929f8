// PI loop filter with split integral and proportional codes, on the falling reference edge.

`timescale 1ns / 1ps

module cayfab_pi_filter (
  input  logic        clk_ref,
  input  logic        rst_ref,
  input  logic        early,
  input  logic        run,               // loop closed, otherwise fine_int follows load_code
  input  logic        load,              // restart the closed loop's integrator from load_code
  input  logic [13:0] load_code,         // mean code that fine_int + fine_prop should give
  input  logic [7:0]  kp,
  input  logic [11:0] ki,                // 1/64 LSB
  output logic [13:0] fine_int,          // integer part of the integrator
  output logic [7:0]  fine_prop,         // kp after a late decision, 0 after an early one
  output logic [13:0] fine_code,         // fine_int + fine_prop, held at full scale
  output logic [13:0] mean_code,         // fine_int + kp / 2, the code the ring runs at on average
  output logic [19:0] integrator,        // 1/64 LSB
  output logic        rail,              // integrator held at either end
  output logic        decision_valid,
  output logic        decision_early,
  output logic [21:0] lines_top,
  output logic [21:0] lines_middle,
  output logic [31:0] lines_binary
);

  localparam int FRACTION = 6;
  localparam int WIDTH = 14 + FRACTION;
  localparam logic signed [WIDTH+1:0] INTEGRATOR_MAX = (1 <<< WIDTH) - 1;
  localparam logic [14:0] CODE_MAX = 15'd16383;
  localparam logic [WIDTH-1:0] INTEGRATOR_RESET = {14'd8192, 6'd32};

  logic                    early_held;
  logic [WIDTH-1:0]        integrator_start;
  logic [WIDTH-1:0]        integrator_late, integrator_early;   // after each decision
  logic [7:0]              prop_late;
  logic                    rail_late, rail_early;
  logic signed [WIDTH+1:0] preload;
  logic signed [WIDTH+1:0] sum_late, sum_early;
  logic [WIDTH-1:0]        next_late, next_early;
  logic [WIDTH-1:0]        integrator_late_d, integrator_early_d;
  logic [7:0]              prop_late_d;
  logic [WIDTH:0]          mean_sum;
  logic [14:0]             code_sum;

  // PRELOAD
  // The proportional path only adds current, so its mean is kp / 2. A loaded integrator
  // sits that much below the code it is loaded with, and half an LSB up so that a first
  // step either way takes the same number of cycles to move the integer part. The
  // first cycle of a closed loop loads too, with the kp of the gear it starts in.
  assign preload = $signed({2'b00, load_code, 6'd32}) - $signed({{(WIDTH-11){1'b0}}, kp, 5'd0});
  assign integrator_start = (load || !decision_valid)
                          ? (preload < 0 ? '0 : preload[WIDTH-1:0]) : integrator;

  // SATURATING SUMS FOR BOTH DECISIONS
  always_comb begin
    sum_late   = $signed({2'b00, integrator_start}) + $signed({10'd0, ki});
    sum_early  = $signed({2'b00, integrator_start}) - $signed({10'd0, ki});
    next_late  = sum_late > INTEGRATOR_MAX ? INTEGRATOR_MAX[WIDTH-1:0] : sum_late[WIDTH-1:0];
    next_early = sum_early < 0 ? '0 : sum_early[WIDTH-1:0];
  end

  // NEXT CODES
  // An open loop follows load_code with no proportional step
  assign integrator_late_d  = run ? next_late  : {load_code, 6'd32};
  assign integrator_early_d = run ? next_early : {load_code, 6'd32};
  assign prop_late_d        = run ? kp : '0;

  // FILTER REGISTERS
  // early is asynchronous to the reference, and during a slip a divided edge can land
  // on the falling edge. Only early_held samples it. The results of both decisions are
  // registered beside it and early_held picks one, so no filter flop loads a partial
  // carry and the latency stays half a cycle. The falling edge keeps the codes from
  // switching while the detector resolves, within a few ns of the rising edge.
  always_ff @(negedge clk_ref or posedge rst_ref) begin
    if (rst_ref) begin
      early_held       <= 1'b0;
      integrator_late  <= INTEGRATOR_RESET;
      integrator_early <= INTEGRATOR_RESET;
      prop_late        <= '0;
      rail_late        <= 1'b0;
      rail_early       <= 1'b0;
      decision_valid   <= 1'b0;
    end else begin
      early_held       <= early;
      integrator_late  <= integrator_late_d;
      integrator_early <= integrator_early_d;
      prop_late        <= prop_late_d;
      rail_late        <= run && sum_late > INTEGRATOR_MAX;
      rail_early       <= run && sum_early < 0;
      decision_valid   <= run;
    end
  end

  // DAC LINES
  cayfab_fine_lines #(.RESET_CODE (INTEGRATOR_RESET[WIDTH-1:FRACTION])) lines (
    .clk_ref, .rst_ref,
    .code_late  (integrator_late_d[WIDTH-1:FRACTION]),
    .code_early (integrator_early_d[WIDTH-1:FRACTION]),
    .prop_late  (prop_late_d),
    .early_held,
    .lines_top, .lines_middle, .lines_binary
  );

  // DECISION SELECT
  assign integrator      = early_held ? integrator_early : integrator_late;
  assign fine_prop       = early_held ? 8'd0 : prop_late;
  assign rail            = early_held ? rail_early : rail_late;
  assign decision_early  = early_held;
  assign fine_int        = integrator[WIDTH-1:FRACTION];

  // CODES FOR THE SEQUENCER
  assign code_sum  = {1'b0, fine_int} + {7'd0, fine_prop};
  assign fine_code = code_sum > CODE_MAX ? CODE_MAX[13:0] : code_sum[13:0];
  assign mean_sum  = {1'b0, integrator} + {{(WIDTH-12){1'b0}}, kp, 5'd0};
  assign mean_code = mean_sum[WIDTH] ? 14'd16383 : mean_sum[WIDTH-1:FRACTION];

endmodule
