// Sequential unsigned divider, one quotient bit a clock.

`timescale 1ns / 1ps

module cayfab_quotient #(
  parameter int WIDTH = 20,
  parameter int DIVISOR_WIDTH = 15
) (
  input  logic                     clk,
  input  logic                     rst,
  input  logic                     start,
  input  logic [WIDTH-1:0]         dividend,
  input  logic [DIVISOR_WIDTH-1:0] divisor,
  output logic                     busy,
  output logic                     done,      // one cycle, quotient valid
  output logic [WIDTH-1:0]         quotient
);

  logic [DIVISOR_WIDTH-1:0]   remainder;
  logic [DIVISOR_WIDTH:0]     shifted;
  logic [$clog2(WIDTH+1)-1:0] steps;

  assign shifted = {remainder[DIVISOR_WIDTH-1:0], quotient[WIDTH-1]};

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      remainder <= '0;
      quotient  <= '0;
      steps     <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start && !busy) begin
        remainder <= '0;
        quotient  <= dividend;
        steps     <= WIDTH[$clog2(WIDTH+1)-1:0];
        busy      <= 1'b1;
      end else if (busy) begin
        if (shifted >= {1'b0, divisor}) begin
          remainder <= DIVISOR_WIDTH'(shifted - {1'b0, divisor});
          quotient  <= {quotient[WIDTH-2:0], 1'b1};
        end else begin
          remainder <= shifted[DIVISOR_WIDTH-1:0];
          quotient  <= {quotient[WIDTH-2:0], 1'b0};
        end
        steps <= steps - 1'b1;
        if (steps == 1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
