// Proportional-integral loop filter, registered on the falling reference edge.

`timescale 1ns / 1ps

module cayfab_pi_filter (
  input  logic        clk_ref,
  input  logic        rst_ref,
  input  logic        early,
  input  logic        run,               // loop closed, otherwise fine follows load_code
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

  logic [WIDTH-1:0]        integrator;
  logic [WIDTH-1:0]        integrator_next;
  logic signed [WIDTH+1:0] integrator_sum;
  logic signed [15:0]      fine_sum;
  logic [13:0]             fine_next;

  // SATURATING SUMS
  always_comb begin
    integrator_sum = early ? $signed({2'b00, integrator}) - $signed({10'd0, ki})
                           : $signed({2'b00, integrator}) + $signed({10'd0, ki});
    if (integrator_sum < 0)
      integrator_next = '0;
    else if (integrator_sum > INTEGRATOR_MAX)
      integrator_next = INTEGRATOR_MAX[WIDTH-1:0];
    else
      integrator_next = integrator_sum[WIDTH-1:0];

    fine_sum = early ? $signed({2'b00, integrator_next[WIDTH-1:FRACTION]}) - $signed({8'd0, kp})
                     : $signed({2'b00, integrator_next[WIDTH-1:FRACTION]}) + $signed({8'd0, kp});
    if (fine_sum < 0)
      fine_next = '0;
    else if (fine_sum > FINE_MAX)
      fine_next = FINE_MAX[13:0];
    else
      fine_next = fine_sum[13:0];
  end

  // FILTER REGISTERS
  // early is sampled without a synchroniser. The detector decides within a few ns
  // of the rising edge and holds its output for the whole cycle, and the falling
  // edge keeps fine from switching while it resolves.
  // A loaded integrator starts half an LSB up, so a first step either way takes
  // the same number of cycles to move the integer part.
  always_ff @(negedge clk_ref or posedge rst_ref) begin
    if (rst_ref) begin
      integrator     <= {14'd8192, 6'd32};
      fine           <= 14'd8192;
      rail           <= 1'b0;
      decision_valid <= 1'b0;
      decision_early <= 1'b0;
    end else if (!run) begin
      integrator     <= {load_code, 6'd32};
      fine           <= load_code;
      rail           <= 1'b0;
      decision_valid <= 1'b0;
    end else begin
      integrator     <= integrator_next;
      fine           <= fine_next;
      rail           <= integrator_sum < 0 || integrator_sum > INTEGRATOR_MAX;
      decision_valid <= 1'b1;
      decision_early <= early;
    end
  end

  assign integrator_code = integrator[WIDTH-1:FRACTION];

endmodule
