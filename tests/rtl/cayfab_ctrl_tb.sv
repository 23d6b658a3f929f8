// Self-checking testbench of the cayfab PI filter.

`timescale 1ns / 1ps

module cayfab_ctrl_tb;

  logic        clk_ref = 1'b0;
  logic        rst = 1'b0;
  logic        early = 1'b0;
  logic        start_tracking = 1'b1;
  logic [4:0]  preset_band = 5'd16;
  logic [11:0] preset_fine = 12'd2048;
  logic [3:0]  preset_n_sel = 4'd8;

  logic [4:0]  band;
  logic [11:0] fine;
  logic [1:0]  n;
  logic [2:0]  sel0, sel1, sel2, sel3;
  logic        req, block_rst, locked;
  logic [1:0]  gear;

  int passed = 0;
  int failed = 0;

  cayfab_ctrl dut (
    .clk_ref, .rst, .early, .start_tracking, .preset_band, .preset_fine, .preset_n_sel,
    .kp_acquire (8'd128), .kp_middle (8'd16), .kp_track (8'd2),
    .ki_acquire (12'd256), .ki_middle (12'd32), .ki_track (12'd2),
    .band, .fine, .n, .sel0, .sel1, .sel2, .sel3, .req, .block_rst, .gear, .locked
  );

  always #20 clk_ref = ~clk_ref;

  task automatic check(input string name, input logic condition);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0t: fine %0d band %0d gear %0d", name, $time, fine, band, gear);
    end
  endtask

  task automatic restart(input logic tracking, input logic [11:0] code, input logic [3:0] n_sel);
    start_tracking = tracking;
    preset_fine = code;
    preset_n_sel = n_sel;
    early = 1'b0;
    rst = 1'b1;
    repeat (2) @(posedge clk_ref);
    #1 rst = 1'b0;
    wait (dut.loop_run);
    #1;
  endtask

  task automatic decide(input logic direction, input int count);
    early = direction;
    repeat (count) @(negedge clk_ref);
    #1;
  endtask

  logic [11:0] held;
  int wrapped;

  initial begin
    // RESET STATE
    $timeformat(-9, 0, " ns", 0);
    rst = 1'b1;
    #1;
    check("block reset asserted in reset", block_rst === 1'b1);
    check("ratio codes reset to 1 2 3 4",
          sel0 === 3'd1 && sel1 === 3'd2 && sel2 === 3'd3 && sel3 === 3'd4);
    check("req and locked low", req === 1'b0 && locked === 1'b0);

    // PRESETS AND GEAR
    restart(1'b1, 12'd2048, 4'd7);
    check("tracking gear", gear === 2'd2);
    check("preset fine and band", fine === 12'd2048 && band === 5'd16);
    check("divider code is N - 6", n === 2'd1);
    check("block reset released", block_rst === 1'b0);

    // SIGN
    decide(1'b1, 1);
    check("early lowers fine by Kp", fine === 12'd2046);
    decide(1'b0, 1);
    check("late raises fine by Kp", fine === 12'd2050);

    // FALLING-EDGE UPDATE
    early = 1'b1;
    @(posedge clk_ref);
    held = fine;
    #1;
    check("fine holds at the rising edge", fine === held);
    @(negedge clk_ref);
    #1;
    check("fine moves at the falling edge", fine === 12'd2046);
    early = 1'b0;
    #10;
    check("fine holds between edges", fine === 12'd2046);

    // LOW RAIL
    restart(1'b1, 12'd3, 4'd8);
    wrapped = 0;
    early = 1'b1;
    repeat (300) begin
      @(negedge clk_ref);
      #1;
      if (fine > 12'd5) wrapped++;
    end
    check("fine saturates at 0 without wrapping", wrapped == 0 && fine === 12'd0);
    decide(1'b0, 1);
    check("integrator saturates at 0", fine === 12'd2);

    // HIGH RAIL
    restart(1'b1, 12'd4092, 4'd8);
    wrapped = 0;
    early = 1'b0;
    repeat (300) begin
      @(negedge clk_ref);
      #1;
      if (fine < 12'd4090) wrapped++;
    end
    check("fine saturates at 4095 without wrapping", wrapped == 0 && fine === 12'd4095);
    decide(1'b1, 1);
    check("integrator saturates at its top", fine === 12'd4093);

    // ACQUISITION GEAR
    restart(1'b0, 12'd100, 4'd6);
    check("acquisition gear without start in tracking", gear === 2'd0 && n === 2'd0);
    decide(1'b1, 1);
    check("Kp of 128 saturates at 0", fine === 12'd0);
    decide(1'b0, 1);
    check("Ki of 4 LSB a cycle", fine === 12'd100 - 12'd4 + 12'd4 + 12'd128);
    decide(1'b0, 4000);
    check("acquisition saturates at 4095", fine === 12'd4095);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
