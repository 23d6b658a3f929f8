// Single-vector wrapper of cayfab_ctrl for ngspice d_cosim.

`timescale 1ns / 1ps

module cayfab_cosim (
  input  logic [24:0] din,
  output logic [31:0] dout
);

  // LOOP DESIGN GAINS
  localparam logic [7:0]  KP_ACQUIRE = 8'd128;
  localparam logic [7:0]  KP_MIDDLE  = 8'd16;
  localparam logic [7:0]  KP_TRACK   = 8'd2;
  localparam logic [11:0] KI_ACQUIRE = 12'd256;
  localparam logic [11:0] KI_MIDDLE  = 12'd32;
  localparam logic [11:0] KI_TRACK   = 12'd2;

  logic [4:0]  band;
  logic [11:0] fine;
  logic [1:0]  n;
  logic [2:0]  sel0, sel1, sel2, sel3;
  logic        block_rst;

  cayfab_ctrl ctrl (
    .clk_ref        (din[0]),
    .rst            (din[1]),
    .early          (din[2]),
    .start_tracking (din[3]),
    .preset_band    (din[8:4]),
    .preset_fine    (din[20:9]),
    .preset_n_sel   (din[24:21]),
    .kp_acquire     (KP_ACQUIRE),
    .kp_middle      (KP_MIDDLE),
    .kp_track       (KP_TRACK),
    .ki_acquire     (KI_ACQUIRE),
    .ki_middle      (KI_MIDDLE),
    .ki_track       (KI_TRACK),
    .band           (band),
    .fine           (fine),
    .n              (n),
    .sel0           (sel0),
    .sel1           (sel1),
    .sel2           (sel2),
    .sel3           (sel3),
    .req            (),
    .block_rst      (block_rst),
    .gear           (),
    .locked         ()
  );

  // OUTPUT VECTOR
  // The d_cosim shim of ngspice 45 reads vector bits with a 32-bit shift, so bits 32 and
  // up alias bits 0 and up. dout stays at 32 bits, and req, gear and locked are left out.
  assign dout = {block_rst, sel3, sel2, sel1, sel0, n, fine, band};

endmodule
