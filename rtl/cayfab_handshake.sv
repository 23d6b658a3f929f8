// Toggle request and acknowledge that captures a word in the destination domain.

`timescale 1ns / 1ps

module cayfab_handshake #(
  parameter int WIDTH = 13
) (
  input  logic             clk_src,
  input  logic             rst_src,
  input  logic             request,     // one-cycle pulse, ignored while busy
  output logic             busy,
  output logic             done,        // one-cycle pulse, word valid from here
  output logic [WIDTH-1:0] word,

  input  logic             clk_dst,
  input  logic             rst_dst,
  input  logic [WIDTH-1:0] data_dst
);

  // SOURCE SIDE
  logic request_toggle;
  logic ack_sync;
  logic ack_seen;

  always_ff @(posedge clk_src or posedge rst_src) begin
    if (rst_src) begin
      request_toggle <= 1'b0;
      ack_seen       <= 1'b0;
    end else begin
      if (request && !busy) request_toggle <= ~request_toggle;
      ack_seen <= ack_sync;
    end
  end

  assign busy = (request_toggle != ack_sync);
  assign done = (ack_sync != ack_seen);

  // DESTINATION SIDE
  // The captured word is held until the next request, so the source reads it
  // without a second synchroniser.
  logic request_sync;
  logic ack_toggle;

  cayfab_sync request_synchroniser (
    .clk (clk_dst), .rst (rst_dst), .d (request_toggle), .q (request_sync)
  );

  always_ff @(posedge clk_dst or posedge rst_dst) begin
    if (rst_dst) begin
      ack_toggle <= 1'b0;
      word       <= '0;
    end else if (request_sync != ack_toggle) begin
      ack_toggle <= request_sync;
      word       <= data_dst;
    end
  end

  cayfab_sync ack_synchroniser (
    .clk (clk_src), .rst (rst_src), .d (ack_toggle), .q (ack_sync)
  );

endmodule
