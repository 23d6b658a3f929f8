// Proportional-integral loop filter, registered on the falling reference edge.

`timescale 1ns / 1ps

module cayfab_pi_filter (
  input  logic        clk_ref,
  input  logic        rst_ref,
  input  logic        early,
  input  logic        run,               // loop closed, otherwise fine follows load_code
  input  logic        load,              // restart the closed loop's integrator at load_code
  input  logic [13:0] load_code,
  input  logic [7:0]  kp,
  input  logic [11:0] ki,                // 1/64 LSB
  output logic [13:0] fine,
  output logic [13:0] integrator_code,   // integer part of the integrator
  output logic        rail,              // integrator held at either end
  output logic        decision_valid,
  output logic        decision_early
);

  localparam int FRACTION = 6;
  localparam int WIDTH = 14 + FRACTION;
  localparam logic signed [WIDTH+1:0] INTEGRATOR_MAX = (1 <<< WIDTH) - 1;
  localparam logic signed [15:0] FINE_MAX = 16'sd16383;
  localparam logic [WIDTH-1:0] INTEGRATOR_RESET = {14'd8192, 6'd32};

  logic                    early_held;
  logic [WIDTH-1:0]        integrator;
  logic [WIDTH-1:0]        integrator_start;
  logic [WIDTH-1:0]        integrator_late, integrator_early;   // after each decision
  logic [13:0]             fine_late, fine_early;
  logic                    rail_late, rail_early;
  logic signed [WIDTH+1:0] sum_late, sum_early;
  logic [WIDTH-1:0]        next_late, next_early;
  logic signed [15:0]      fine_sum_late, fine_sum_early;
  logic [13:0]             fine_next_late, fine_next_early;

  // SATURATING SUMS FOR BOTH DECISIONS
  // A loaded integrator starts half an LSB up, so a first step either way takes
  // the same number of cycles to move the integer part.
  assign integrator_start = load ? {load_code, 6'd32} : integrator;

  always_comb begin
    sum_late  = $signed({2'b00, integrator_start}) + $signed({10'd0, ki});
    sum_early = $signed({2'b00, integrator_start}) - $signed({10'd0, ki});
    next_late  = sum_late > INTEGRATOR_MAX ? INTEGRATOR_MAX[WIDTH-1:0] : sum_late[WIDTH-1:0];
    next_early = sum_early < 0 ? '0 : sum_early[WIDTH-1:0];

    fine_sum_late  = $signed({2'b00, next_late[WIDTH-1:FRACTION]}) + $signed({8'd0, kp});
    fine_sum_early = $signed({2'b00, next_early[WIDTH-1:FRACTION]}) - $signed({8'd0, kp});
    fine_next_late  = fine_sum_late > FINE_MAX ? FINE_MAX[13:0] : fine_sum_late[13:0];
    fine_next_early = fine_sum_early < 0 ? '0 : fine_sum_early[13:0];
  end

  // FILTER REGISTERS
  // early is asynchronous to the reference, and during a slip a divided edge can land
  // on the falling edge. Only early_held samples it. The sums for both decisions are
  // registered beside it and early_held picks one, so no filter flop loads a partial
  // carry and the latency stays half a cycle. The falling edge keeps fine from
  // switching while the detector resolves, within a few ns of the rising edge.
  always_ff @(negedge clk_ref or posedge rst_ref) begin
    if (rst_ref) begin
      early_held       <= 1'b0;
      integrator_late  <= INTEGRATOR_RESET;
      integrator_early <= INTEGRATOR_RESET;
      fine_late        <= 14'd8192;
      fine_early       <= 14'd8192;
      rail_late        <= 1'b0;
      rail_early       <= 1'b0;
      decision_valid   <= 1'b0;
    end else begin
      early_held <= early;
      if (!run) begin
        integrator_late  <= {load_code, 6'd32};
        integrator_early <= {load_code, 6'd32};
        fine_late        <= load_code;
        fine_early       <= load_code;
        rail_late        <= 1'b0;
        rail_early       <= 1'b0;
        decision_valid   <= 1'b0;
      end else begin
        integrator_late  <= next_late;
        integrator_early <= next_early;
        fine_late        <= fine_next_late;
        fine_early       <= fine_next_early;
        rail_late        <= sum_late > INTEGRATOR_MAX;
        rail_early       <= sum_early < 0;
        decision_valid   <= 1'b1;
      end
    end
  end

  // DECISION SELECT
  assign integrator      = early_held ? integrator_early : integrator_late;
  assign fine            = early_held ? fine_early : fine_late;
  assign rail            = early_held ? rail_early : rail_late;
  assign decision_early  = early_held;
  assign integrator_code = integrator[WIDTH-1:FRACTION];

endmodule
