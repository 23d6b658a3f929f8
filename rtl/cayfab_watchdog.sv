// Reference watchdog clocked by the divided clock.

`timescale 1ns / 1ps

module cayfab_watchdog (
  input  logic clk_ref,
  input  logic rst_ref,
  input  logic div,
  input  logic rst_div,
  output logic ref_lost,        // divided-clock domain, for the status outputs
  output logic lost_toggle      // flips each time ref_lost rises
);

  localparam int LOST_CYCLES = 8;

  // REFERENCE HEARTBEAT
  // Toggled on the falling edge, half a period away from the divided clock in lock,
  // so the synchroniser below never samples it at its edge there.
  logic heartbeat;

  always_ff @(negedge clk_ref or posedge rst_ref) begin
    if (rst_ref) heartbeat <= 1'b0;
    else         heartbeat <= ~heartbeat;
  end

  // DIVIDED-CLOCK SIDE
  logic       heartbeat_sync;
  logic       heartbeat_seen;
  logic [3:0] quiet_cycles;

  cayfab_sync heartbeat_synchroniser (
    .clk (div), .rst (rst_div), .d (heartbeat), .q (heartbeat_sync)
  );

  always_ff @(posedge div or posedge rst_div) begin
    if (rst_div) begin
      heartbeat_seen <= 1'b0;
      quiet_cycles   <= '0;
      ref_lost       <= 1'b0;
      lost_toggle    <= 1'b0;
    end else begin
      heartbeat_seen <= heartbeat_sync;
      if (heartbeat_sync != heartbeat_seen) begin
        quiet_cycles <= '0;
        ref_lost     <= 1'b0;
      end else if (quiet_cycles != 4'(LOST_CYCLES - 1)) begin
        quiet_cycles <= quiet_cycles + 4'd1;
      end else if (!ref_lost) begin
        ref_lost    <= 1'b1;
        lost_toggle <= ~lost_toggle;
      end
    end
  end

endmodule
