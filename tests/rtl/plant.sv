// Behavioural ring, divider and detector for the logic testbenches.

`timescale 1ns / 1fs

module plant #(
  parameter real F_BAND0 = 100.0e6,        // Hz at band 0, fine 8192
  parameter real BAND_STEP = 0.055,        // of band 0
  parameter real KFINE = 2.3e-5            // fractional frequency per fine LSB, either path
) (
  input  logic        clk_ref,
  input  logic        bias_en,
  input  logic        ring_rst,
  input  logic [4:0]  band,
  input  logic [13:0] fine_int,
  input  logic [7:0]  fine_prop,
  input  logic [1:0]  n,
  input  logic        div_rst,
  output logic        clk_ring,
  output logic        div,
  output logic [2:0]  state,
  output logic        early
);

  real scale = 1.0;                        // frequency error applied by the test
  real kfine_scale = 1.0;                  // fine gain against KFINE
  real frequency = F_BAND0;
  logic dead = 1'b0;                       // ring stopped by the test
  real start_delay = 0.0;                  // ns from release to the first edge

  // RING
  initial clk_ring = 1'b0;

  always @* frequency = F_BAND0 * (1.0 + BAND_STEP * band) * (1.0 + KFINE * kfine_scale * (fine_int + fine_prop - 8192.0)) * scale;

  always begin
    if (!bias_en || ring_rst || dead) begin
      clk_ring = 1'b0;
      @(bias_en or ring_rst or dead);
      #(start_delay);
    end else begin
      #(frequency > 1.0e6 ? 0.5e9 / frequency : 500.0) clk_ring = ~clk_ring;
    end
  end

  // DIVIDER
  initial begin
    state = '0;
    div = 1'b0;
  end

  always @(posedge clk_ring or posedge div_rst) begin
    if (div_rst) begin
      state <= #0.12 3'd0;
      div   <= #0.15 1'b0;
    end else begin
      state <= #0.12 (state == 3'(n + 5)) ? 3'd0 : state + 3'd1;
      div   <= #0.15 (state == 3'(n + 5));
    end
  end

  // DETECTOR
  initial early = 1'b0;

  always @(posedge div) early <= #0.2 !clk_ref;

endmodule
