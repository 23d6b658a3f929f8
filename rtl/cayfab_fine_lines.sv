// Decoded control lines of the fine DAC, registered beside the loop filter's codes.

`timescale 1ns / 1ps

module cayfab_fine_lines #(
  parameter logic [13:0] RESET_CODE = 14'd8192
) (
  input  logic        clk_ref,
  input  logic        rst_ref,
  input  logic [13:0] code_late,         // fine_int that the next falling edge gives after a late decision
  input  logic [13:0] code_early,        // the same after an early decision
  input  logic [7:0]  prop_late,         // fine_prop after a late decision, 0 after an early one
  input  logic        early_held,        // the filter's own decision flop
  output logic [21:0] lines_top,         // tout0..6, tmid0..7, toff1..7
  output logic [21:0] lines_middle,      // mout0..6, mmid0..7, moff1..7
  output logic [31:0] lines_binary       // low0..7, low0_b..7_b, prop0..7, prop0_b..7_b
);

  // DECODE
  function automatic logic [21:0] segments(input logic [2:0] value);
    logic [6:0] routed, dumped;
    logic [7:0] feeding;
    for (int k = 0; k < 8; k++) begin
      if (k < 7) routed[k] = 3'(k) < value;
      feeding[k] = 3'(k) == value;
      if (k > 0) dumped[k-1] = 3'(k) > value;
    end
    return {dumped, feeding, routed};
  endfunction

  function automatic logic [15:0] binary(input logic [7:0] value);
    return {~value, value};
  endfunction

  // LINE REGISTERS
  // The filter picks fine_int and fine_prop from two registered candidates with its
  // decision flop, because early is asynchronous. The lines of both candidates are
  // registered on the same edge and picked by the same flop, so they add no latency
  // and early still reaches one flop only. An early decision always gives prop 0, so
  // its proportional lines need no register.
  logic [21:0] top_late, top_early, middle_late, middle_early;
  logic [15:0] low_late, low_early, prop_lines_late;

  always_ff @(negedge clk_ref or posedge rst_ref) begin
    if (rst_ref) begin
      top_late        <= segments(RESET_CODE[13:11]);
      top_early       <= segments(RESET_CODE[13:11]);
      middle_late     <= segments(RESET_CODE[10:8]);
      middle_early    <= segments(RESET_CODE[10:8]);
      low_late        <= binary(RESET_CODE[7:0]);
      low_early       <= binary(RESET_CODE[7:0]);
      prop_lines_late <= binary(8'd0);
    end else begin
      top_late        <= segments(code_late[13:11]);
      top_early       <= segments(code_early[13:11]);
      middle_late     <= segments(code_late[10:8]);
      middle_early    <= segments(code_early[10:8]);
      low_late        <= binary(code_late[7:0]);
      low_early       <= binary(code_early[7:0]);
      prop_lines_late <= binary(prop_late);
    end
  end

  // DECISION SELECT
  assign lines_top    = early_held ? top_early : top_late;
  assign lines_middle = early_held ? middle_early : middle_late;
  assign lines_binary = early_held ? {binary(8'd0), low_early} : {prop_lines_late, low_late};

endmodule
