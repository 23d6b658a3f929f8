// Replays a stimulus file into cayfab_ctrl and prints its outputs at the sample times.

`timescale 1ns / 1ps

module cosim_walk_tb;

  logic        clk_ref = 1'b0, rst = 1'b0, early = 1'b0, clk_ring = 1'b0, div = 1'b0;
  logic [2:0]  div_state = '0;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;

  logic        bias_en, bias_filter_bypass, ring_rst, div_rst, comb_rst, req, locked, cal_fail;
  logic        ref_lost, slip;
  logic [4:0]  band;
  logic [13:0] fine_int;
  logic [7:0]  fine_prop;
  logic [21:0] lines_top, lines_middle;
  logic [31:0] lines_binary;
  logic [1:0]  n, gear;
  logic [2:0]  sel0, sel1, sel2, sel3;
  logic [15:0] reg_rdata;
  logic [3:0]  state;

  cayfab_ctrl dut (
    .clk_ref, .rst, .early, .clk_ring, .div, .div_state, .reg_write, .reg_addr, .reg_wdata,
    .bias_en, .bias_filter_bypass, .ring_rst, .band, .fine_int, .fine_prop,
    .lines_top, .lines_middle, .lines_binary, .n, .div_rst, .comb_rst, .req, .sel0, .sel1,
    .sel2, .sel3, .reg_rdata, .locked, .cal_fail, .ref_lost,
    .slip, .state, .gear
  );

  // STIMULUS
  integer stimulus, samples, output_file, found, sample_found;
  longint at, sample_at;
  integer v_clk_ref, v_rst, v_early, v_clk_ring, v_div, v_state, v_write, v_addr, v_wdata;

  initial begin
    stimulus = $fopen("stimulus.txt", "r");
    if (stimulus == 0) $fatal(1, "no stimulus.txt");
    while (!$feof(stimulus)) begin
      found = $fscanf(stimulus, "%d %d %d %d %d %d %d %d %d %d\n", at, v_clk_ref, v_rst,
                      v_early, v_clk_ring, v_div, v_state, v_write, v_addr, v_wdata);
      if (found != 10) $fatal(1, "stimulus line with %0d fields", found);
      #(at / 1000.0 - $realtime);
      {clk_ref, rst, early, clk_ring, div} = {v_clk_ref[0], v_rst[0], v_early[0],
                                              v_clk_ring[0], v_div[0]};
      div_state = v_state[2:0];
      reg_write = v_write[0];
      reg_addr  = v_addr[3:0];
      reg_wdata = v_wdata[15:0];
    end
  end

  // SAMPLES
  initial begin
    samples = $fopen("samples.txt", "r");
    output_file = $fopen("reference.txt", "w");
    if (samples == 0 || output_file == 0) $fatal(1, "no samples.txt");
    while (!$feof(samples)) begin
      sample_found = $fscanf(samples, "%d\n", sample_at);
      if (sample_found != 1) $fatal(1, "bad sample line");
      #(sample_at / 1000.0 - $realtime);
      $fdisplay(output_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                sample_at, bias_en, bias_filter_bypass, ring_rst, band, fine_int, fine_prop, n,
                div_rst, comb_rst, req, sel0, sel1, sel2, sel3, reg_rdata, locked, cal_fail,
                ref_lost, slip, state, gear, lines_top, lines_middle, lines_binary);
    end
    $fclose(output_file);
    $finish;
  end

endmodule
