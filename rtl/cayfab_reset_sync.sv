// Reset synchroniser, asserted at once and released on the second clock edge.

`timescale 1ns / 1ps

module cayfab_reset_sync (
  input  logic clk,
  input  logic rst_in,
  output logic rst_out
);

  logic pipe;

  always_ff @(posedge clk or posedge rst_in) begin
    if (rst_in) begin
      pipe    <= 1'b1;
      rst_out <= 1'b1;
    end else begin
      pipe    <= 1'b0;
      rst_out <= pipe;
    end
  end

endmodule
