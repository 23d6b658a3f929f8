// Wrapper of cayfab_ctrl with one input and six output vectors for ngspice d_cosim.

`timescale 1ns / 1ps

module cayfab_cosim #(
  parameter logic [255:0] FINE_GAIN = cayfab_band_gain::FINE_GAIN
) (
  input  logic [28:0] din,
  output logic [29:0] ring_ctrl,
  output logic [16:0] clock_ctrl,
  output logic [31:0] status,
  output logic [21:0] lines_top,
  output logic [21:0] lines_middle,
  output logic [31:0] lines_binary
);

  // VECTOR WIDTHS
  // The d_cosim shim of ngspice 45 reaches each bit with a shift of a 32-bit int,
  // so bit 32 and up of any vector would alias bit 0 and up.
  localparam int MAX_WIDTH = 32;

  if ($bits(din) > MAX_WIDTH || $bits(ring_ctrl) > MAX_WIDTH
      || $bits(clock_ctrl) > MAX_WIDTH || $bits(status) > MAX_WIDTH
      || $bits(lines_top) > MAX_WIDTH || $bits(lines_middle) > MAX_WIDTH
      || $bits(lines_binary) > MAX_WIDTH) begin : width_check
    $error("cayfab_cosim: a d_cosim vector is wider than %0d bits", MAX_WIDTH);
  end

  logic        bias_en, bias_filter_bypass, ring_rst, div_rst, comb_rst, req;
  logic        locked, cal_fail, ref_lost, slip;
  logic [4:0]  band;
  logic [13:0] fine_int;
  logic [7:0]  fine_prop;
  logic [1:0]  n, gear;
  logic [2:0]  sel0, sel1, sel2, sel3;
  logic [15:0] reg_rdata;
  logic [3:0]  state;

  cayfab_ctrl #(.FINE_GAIN (FINE_GAIN)) ctrl (
    .clk_ref   (din[0]),
    .rst       (din[1]),
    .early     (din[2]),
    .clk_ring  (din[3]),
    .div       (din[4]),
    .div_state (din[7:5]),
    .reg_write (din[8]),
    .reg_addr  (din[12:9]),
    .reg_wdata (din[28:13]),
    .bias_en, .bias_filter_bypass, .ring_rst, .band, .fine_int, .fine_prop,
    .n, .div_rst, .comb_rst, .req, .sel0, .sel1, .sel2, .sel3,
    .reg_rdata, .locked, .cal_fail, .ref_lost, .slip, .state, .gear,
    .lines_top, .lines_middle, .lines_binary
  );

  // OUTPUT VECTORS
  assign ring_ctrl  = {fine_prop, fine_int, band, bias_filter_bypass, ring_rst, bias_en};
  assign clock_ctrl = {sel3, sel2, sel1, sel0, req, comb_rst, div_rst, n};
  assign status     = {6'd0, gear, state, slip, ref_lost, cal_fail, locked, reg_rdata};

endmodule
