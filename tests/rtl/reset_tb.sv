// Asserts reset in every sequencer state and counts output bits left unknown.

`timescale 1ns / 1ps

module reset_tb;

  localparam int KNOWN_AFTER = 2;          // reference cycles from release to the first check
  localparam int CHECKED_CYCLES = 64;

  logic clk_ref = 1'b0;
  always #20 clk_ref = ~clk_ref;

  logic        rst;                        // starts unknown, like the flops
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
  logic [2:0]  sel0, sel1, sel2, sel3, div_state;
  logic [15:0] reg_rdata;
  logic [3:0]  state;
  logic        clk_ring, div, early;

  cayfab_ctrl dut (
    .clk_ref, .rst, .early, .clk_ring, .div, .div_state, .reg_write, .reg_addr, .reg_wdata,
    .bias_en, .bias_filter_bypass, .ring_rst, .band, .fine_int, .fine_prop,
    .lines_top, .lines_middle, .lines_binary, .n, .div_rst, .comb_rst, .req, .sel0, .sel1,
    .sel2, .sel3, .reg_rdata, .locked, .cal_fail, .ref_lost,
    .slip, .state, .gear
  );

  plant ring (
    .clk_ref, .bias_en, .ring_rst, .band, .fine_int, .fine_prop, .n, .div_rst,
    .clk_ring, .div, .state (div_state), .early
  );

  logic [154:0] outputs;
  assign outputs = {bias_en, bias_filter_bypass, ring_rst, band, fine_int, fine_prop, n, div_rst,
                    comb_rst, req, sel0, sel1, sel2, sel3, reg_rdata, locked, cal_fail, ref_lost,
                    slip, state, gear, lines_top, lines_middle, lines_binary};

  int unknown_outputs = 0;
  int cases = 0;
  int missed_states = 0;
  int unknown_before = 0;

  task automatic write_reg(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk_ref);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk_ref);
    reg_write = 1'b0;
  endtask

  task automatic wait_state(input logic [3:0] wanted, input int limit);
    int taken = 0;
    while (state !== wanted && taken < limit) begin
      @(posedge clk_ref);
      #1 taken++;
    end
  endtask

  // Asserts reset off the clock edges, releases it and counts unknown bits
  task automatic reset_in(input string name, input logic [3:0] wanted);
    logic [$bits(outputs)-1:0] bad = '0;
    if (state !== wanted) begin
      $display("state %0d not reached for %s", wanted, name);
      missed_states++;
    end
    #7.3 rst = 1'b1;
    repeat (3) @(posedge clk_ref);
    #11.1 rst = 1'b0;
    ring.scale = 1.0;
    ring.dead = 1'b0;
    repeat (KNOWN_AFTER) @(posedge clk_ref);
    repeat (CHECKED_CYCLES) begin
      #1;
      for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
        if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) bad[bit_index] = 1'b1;
      @(negedge clk_ref);
      for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
        if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) bad[bit_index] = 1'b1;
      @(posedge clk_ref);
    end
    cases++;
    unknown_outputs += $countones(bad);
    $display("reset in %s: %0d unknown output bits", name, $countones(bad));
  endtask

  task automatic start(input logic [15:0] n_sel);
    write_reg(4'h1, n_sel);
    write_reg(4'h0, 16'd1);
  endtask

  initial begin
    // POWER-UP, EVERY FLOP UNKNOWN
    #13 rst = 1'b0;
    #50;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (outputs[bit_index] === 1'bx) unknown_before++;
    $display("%0d output bits unknown before the first reset", unknown_before);
    reset_in("power-up", 4'bxxxx);

    // OFF
    reset_in("off", 4'd0);

    // START-UP STATES
    start(16'd8); @(posedge clk_ref); #1; reset_in("bias", 4'd1);
    start(16'd8); wait_state(4'd2, 40); #1; reset_in("reset", 4'd2);
    start(16'd7); wait_state(4'd3, 40); reset_in("band search", 4'd3);
    start(16'd6); wait_state(4'd4, 200); reset_in("fine search", 4'd4);
    start(16'd8); wait_state(4'd5, 400); reset_in("acquisition", 4'd5);
    start(16'd8); wait_state(4'd6, 800); reset_in("middle gear", 4'd6);
    start(16'd8); wait_state(4'd7, 1200); reset_in("tracking gear", 4'd7);

    // LOCKED, THEN A SLIP
    start(16'd8); wait_state(4'd7, 1200);
    while (locked !== 1'b1) @(posedge clk_ref);
    reset_in("locked", 4'd7);
    start(16'd8); wait_state(4'd7, 1200);
    while (locked !== 1'b1) @(posedge clk_ref);
    ring.scale = 0.984;
    wait_state(4'd8, 100);
    reset_in("recount", 4'd8);

    // FAILED CALIBRATION
    ring.scale = 0.5;
    start(16'd8); wait_state(4'd9, 400); reset_in("calibration failed", 4'd9);

    // PRESET PATH AND A STOPPED RING
    write_reg(4'hC, 16'h0020 | 16'd18);
    write_reg(4'hD, 16'h8000 | 16'd8000);
    start(16'd8); wait_state(4'd2, 40); #1; reset_in("preset reset", 4'd2);
    write_reg(4'hC, 16'h0020 | 16'd18);
    write_reg(4'hD, 16'h8000 | 16'd8000);
    start(16'd8); wait_state(4'd7, 60);
    ring.dead = 1'b1;
    repeat (20) @(posedge clk_ref);
    reset_in("preset tracking, ring stopped", 4'd7);

    $display("%0d cases, %0d states missed", cases, missed_states);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #3ms;
    $display("reset testbench timed out");
    $finish;
  end

endmodule
