// Divider phase check at every reference edge, in the ring clock domain.

`timescale 1ns / 1ps

module cayfab_slip_detect (
  input  logic       clk_ring,
  input  logic       rst_ring,
  input  logic       clk_ref,      // sampled as data
  input  logic       arm,          // reference domain, high while locked
  input  logic [3:0] n_div,        // static while armed
  input  logic [2:0] state,
  output logic       slip          // held until arm falls
);

  logic ref_sync, ref_seen, arm_sync, base_valid;
  logic [2:0] base;
  logic [3:0] forward, backward, distance;

  cayfab_sync ref_synchroniser (.clk (clk_ring), .rst (rst_ring), .d (clk_ref), .q (ref_sync));
  cayfab_sync arm_synchroniser (.clk (clk_ring), .rst (rst_ring), .d (arm), .q (arm_sync));

  // Phase moved since lock, either way round the divider
  assign forward  = state >= base ? {1'b0, state} - {1'b0, base} : {1'b0, state} + n_div - {1'b0, base};
  assign backward = n_div - forward;
  assign distance = forward < backward ? forward : backward;

  always_ff @(posedge clk_ring or posedge rst_ring) begin
    if (rst_ring) begin
      ref_seen   <= 1'b0;
      base_valid <= 1'b0;
      base       <= '0;
      slip       <= 1'b0;
    end else begin
      ref_seen <= ref_sync;
      if (!arm_sync) begin
        base_valid <= 1'b0;
        slip       <= 1'b0;
      end else if (ref_sync && !ref_seen) begin
        if (!base_valid) begin
          base       <= state;
          base_valid <= 1'b1;
        end else if (distance >= 4'd2) begin
          slip <= 1'b1;
        end
      end
    end
  end

endmodule
