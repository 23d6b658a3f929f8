// Self-checking testbench of the cayfab control logic around a behavioural ring.

`timescale 1ns / 1ps

module cayfab_ctrl_tb;

  // REFERENCE
  logic clk_ref = 1'b0;
  logic ref_running = 1'b1;
  real  ref_delay = 0.0;                   // added once to the next half period

  always begin
    #(20.0 + ref_delay);
    ref_delay = 0.0;
    if (ref_running) clk_ref = ~clk_ref;
  end

  // DUT AND PLANT
  logic        rst = 1'b0;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        force_early = 1'b0;
  logic        forced_early = 1'b0;

  logic        bias_en, bias_filter_bypass, ring_rst, div_rst, comb_rst, req;
  logic [4:0]  band;
  logic [13:0] fine_int;
  logic [7:0]  fine_prop;
  logic [21:0] lines_top, lines_middle;
  logic [31:0] lines_binary;
  logic [1:0]  n, gear;
  logic [2:0]  sel0, sel1, sel2, sel3, div_state;
  logic [15:0] reg_rdata;
  logic        locked, cal_fail, ref_lost, slip;
  logic [3:0]  state;
  logic        clk_ring, div, plant_early;

  // The table matches the plant's LSB of 2.3e-5, a gain of 86 in every band
  cayfab_ctrl #(.FINE_GAIN ({32{8'd86}})) dut (
    .clk_ref, .rst, .early (force_early ? forced_early : plant_early), .clk_ring, .div,
    .div_state, .reg_write, .reg_addr, .reg_wdata,
    .bias_en, .bias_filter_bypass, .ring_rst, .band, .fine_int, .fine_prop,
    .lines_top, .lines_middle, .lines_binary, .n, .div_rst, .comb_rst, .req,
    .sel0, .sel1, .sel2, .sel3, .reg_rdata, .locked, .cal_fail, .ref_lost, .slip,
    .state, .gear
  );

  plant ring (
    .clk_ref, .bias_en, .ring_rst, .band, .fine_int, .fine_prop, .n, .div_rst,
    .clk_ring, .div, .state (div_state), .early (plant_early)
  );

  localparam logic [3:0] OFF = 4'd0, BIAS = 4'd1, RESET = 4'd2, BAND_SEARCH = 4'd3,
                         FINE_SEARCH = 4'd4, ACQUIRE = 4'd5, MIDDLE = 4'd6, TRACK = 4'd7,
                         RECOUNT = 4'd8, FAIL = 4'd9;

  // CHECKS
  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input logic condition);
    if (condition === 1'b1) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0t: state %0d band %0d int %0d prop %0d gear %0d locked %0d", name,
               $time, state, band, fine_int, fine_prop, gear, locked);
    end
  endtask

  // REGISTER PORT
  task automatic write_reg(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk_ref);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk_ref);
    reg_write = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [15:0] data);
    @(negedge clk_ref);
    reg_addr = address;
    #1 data = reg_rdata;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk_ref);
    #1;
  endtask

  task automatic restart();
    rst = 1'b1;
    force_early = 1'b0;
    ring.scale = 1.0;
    ring.kfine_scale = 1.0;
    ring.dead = 1'b0;
    ref_running = 1'b1;
    cycles(2);
    rst = 1'b0;
    cycles(3);
  endtask

  // Waits for a state, up to a number of reference cycles
  task automatic wait_state(input logic [3:0] wanted, input int limit, output int taken);
    taken = 0;
    while (state !== wanted && taken < limit) begin
      @(posedge clk_ref);
      #1 taken++;
    end
  endtask

  task automatic wait_locked(input int limit, output int taken);
    taken = 0;
    while (locked !== 1'b1 && taken < limit) begin
      @(posedge clk_ref);
      #1 taken++;
    end
  endtask

  // Highest band whose frequency at fine 8192 is at most the target
  function automatic int expected_band(input real target);
    expected_band = 0;
    for (int b = 0; b < 32; b++)
      if (ring.F_BAND0 * (1.0 + ring.BAND_STEP * b) <= target) expected_band = b;
  endfunction

  // FINE DAC LINES
  // Reference decode of the lines from the codes, in the wrapper's bit order
  function automatic logic [21:0] expected_segments(input int value);
    logic [21:0] lines;
    for (int k = 0; k < 7; k++) lines[k] = k < value;
    for (int k = 0; k < 8; k++) lines[7 + k] = k == value;
    for (int k = 1; k < 8; k++) lines[14 + k] = k > value;
    return lines;
  endfunction

  function automatic logic [75:0] expected_lines(input logic [13:0] code, input logic [7:0] prop);
    return {~prop, prop, ~code[7:0], code[7:0], expected_segments(code[10:8]),
            expected_segments(code[13:11])};
  endfunction

  // Every element of a segmented group is routed to exactly one of out, mid and off
  function automatic logic one_route_each(input logic [21:0] lines);
    logic routed, feeding, dumped;
    one_route_each = 1'b1;
    for (int k = 0; k < 8; k++) begin
      routed  = k < 7 ? lines[k] : 1'b0;
      feeding = lines[7 + k];
      dumped  = k > 0 ? lines[14 + k] : 1'b0;
      if (int'(routed) + int'(feeding) + int'(dumped) != 1) one_route_each = 1'b0;
    end
  endfunction

  int line_edges = 0;
  int line_misses = 0;

  always @(clk_ref) begin
    #1;
    line_edges++;
    if ({lines_binary, lines_middle, lines_top} !== expected_lines(fine_int, fine_prop)
        || !one_route_each(lines_top) || !one_route_each(lines_middle)) begin
      line_misses++;
      if (line_misses <= 5)
        $display("lines disagree with int %0d prop %0d at %0t", fine_int, fine_prop, $time);
    end
  end

  // A second filter on its own fast clock sweeps every code and walks Kp
  logic        sweep_clk = 1'b1;
  logic        sweep_rst = 1'b1;
  logic        sweep_early = 1'b0;
  logic        sweep_run = 1'b0;
  logic        sweep_load = 1'b0;
  logic [13:0] sweep_code = '0;
  logic [7:0]  sweep_kp = '0;
  logic [11:0] sweep_ki = '0;
  logic [13:0] sweep_int, sweep_fine_code, sweep_mean_code;
  logic [7:0]  sweep_prop;
  logic [19:0] sweep_integrator;
  logic        sweep_rail, sweep_valid, sweep_decision;
  logic [21:0] sweep_top, sweep_middle;
  logic [31:0] sweep_binary;
  int sweep_edges = 0;
  int sweep_misses = 0;
  int top_crossings = 0;
  int middle_crossings = 0;
  logic [13:0] sweep_before;

  cayfab_pi_filter sweep_filter (
    .clk_ref (sweep_clk), .rst_ref (sweep_rst), .early (sweep_early), .run (sweep_run),
    .load (sweep_load), .load_code (sweep_code), .kp (sweep_kp), .ki (sweep_ki),
    .fine_int (sweep_int), .fine_prop (sweep_prop), .fine_code (sweep_fine_code),
    .mean_code (sweep_mean_code), .integrator (sweep_integrator), .rail (sweep_rail),
    .decision_valid (sweep_valid), .decision_early (sweep_decision),
    .lines_top (sweep_top), .lines_middle (sweep_middle), .lines_binary (sweep_binary)
  );

  // One falling edge of the sweep clock, then the lines against the codes
  task automatic sweep_edge();
    sweep_before = sweep_int;
    #1 sweep_clk = 1'b0;
    #1;
    sweep_edges++;
    if ({sweep_binary, sweep_middle, sweep_top} !== expected_lines(sweep_int, sweep_prop)
        || !one_route_each(sweep_top) || !one_route_each(sweep_middle)) begin
      sweep_misses++;
      if (sweep_misses <= 5)
        $display("sweep lines disagree with int %0d prop %0d", sweep_int, sweep_prop);
    end
    if (sweep_int[13:11] != sweep_before[13:11]) top_crossings++;
    if (sweep_int[13:8] != sweep_before[13:8]) middle_crossings++;
    #1 sweep_clk = 1'b1;
  endtask

  // RUNS OF ONE SIGN AFTER A GEAR SHIFT
  // The longest run in the first 32 decisions after each shift down, reset by the test
  localparam int SHIFT_RUN_LIMIT = 8;
  int shift_run_worst = 0;
  int shift_run = 0;
  int since_shift = 32;
  logic [1:0] gear_before = 2'd0;
  logic decision_before = 1'b0;

  always @(negedge clk_ref) begin
    #1;
    if (gear > gear_before) begin
      since_shift = 0;
      shift_run = 0;
    end else if (gear < gear_before) begin
      since_shift = 32;
    end
    gear_before = gear;
    if (dut.decision_valid && since_shift < 32 && !force_early) begin
      shift_run = (shift_run > 0 && dut.decision_early == decision_before) ? shift_run + 1 : 1;
      decision_before = dut.decision_early;
      since_shift++;
      if (shift_run > shift_run_worst) shift_run_worst = shift_run;
    end
  end

  // INTEGRATOR CARRY AT A GEAR SHIFT
  // The proportional path's mean moves from Kp_old / 2 to Kp_new / 2 at a shift, so the
  // integrator must sit (Kp_new - Kp_old) / 2 lower than the old gear's integrator for
  // the window's mean code. Counted in 1/64 LSB, after the shift cycle's own Ki step.
  int carry_checked = 0;
  int carry_missed = 0;
  logic [7:0] kp_before = '0;
  int carry_code, carry_kp_old, carry_kp_new, carry_ki, carry_base, carry_moved;

  always @(negedge clk_ref) begin
    if (dut.filter.load === 1'b1 && dut.filter.run === 1'b1 && dut.filter.decision_valid === 1'b1) begin
      carry_code   = dut.filter.load_code;
      carry_kp_old = kp_before;
      carry_kp_new = dut.kp;
      carry_ki     = dut.ki;
      #1;
      carry_base  = carry_code * 64 + 32 - carry_kp_old * 32;
      carry_moved = int'(dut.filter.integrator) - carry_base
                  + (dut.decision_early ? carry_ki : -carry_ki);
      carry_checked++;
      if (carry_moved != -(carry_kp_new - carry_kp_old) * 32) begin
        carry_missed++;
        $display("integrator moved by %0d/64 LSB at a shift from Kp %0d to %0d, %0d/64 expected",
                 carry_moved, carry_kp_old, carry_kp_new, -(carry_kp_new - carry_kp_old) * 32);
      end
    end
    kp_before = dut.kp;
  end

  realtime enabled_at;
  real gain_scales[4] = '{0.5, 0.7, 1.5, 1.9};
  int req_toggles = 0;
  always @(req) req_toggles++;

  logic [15:0] value;
  logic [13:0] held;
  logic [21:0] held_codes;
  int taken, wrapped, toggles, start_band, max_gear;
  logic req_before, sticky;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // RESET STATE
    #0.1 rst = 1'b1;
    #1;
    check("controls off in reset", bias_en === 1'b0 && ring_rst === 1'b1 && div_rst === 1'b1
          && comb_rst === 1'b1);
    check("ratio codes reset to 1 2 3 4",
          sel0 === 3'd1 && sel1 === 3'd2 && sel2 === 3'd3 && sel3 === 3'd4);
    check("req, locked and flags low in reset", req === 1'b0 && locked === 1'b0
          && cal_fail === 1'b0 && ref_lost === 1'b0 && slip === 1'b0);
    check("divider code is N - 6 for N = 8", n === 2'd2);
    restart();

    // REGISTER RESET VALUES
    read_reg(4'h0, value); check("ctrl resets to 0", value === 16'd0);
    read_reg(4'h1, value); check("n_sel resets to 8", value === 16'd8);
    read_reg(4'h2, value); check("ratio0 resets to 1", value === 16'd1);
    read_reg(4'h5, value); check("ratio3 resets to 4", value === 16'd4);
    read_reg(4'h6, value); check("kp_acquire resets to 192", value === 16'd192);
    read_reg(4'h7, value); check("ki_acquire resets to 384", value === 16'd384);
    read_reg(4'h8, value); check("kp_middle resets to 48", value === 16'd48);
    read_reg(4'h9, value); check("ki_middle resets to 48", value === 16'd48);
    read_reg(4'hA, value); check("kp_track resets to 6", value === 16'd6);
    read_reg(4'hB, value); check("ki_track resets to 3", value === 16'd3);
    read_reg(4'hC, value); check("band_override resets to 0", value === 16'd0);
    read_reg(4'hD, value); check("fine_preset resets to 0", value === 16'd0);
    read_reg(4'hE, value); check("status off after reset", value === 16'd16 << 4);
    read_reg(4'hF, value); check("status_fine at mid code", value === 16'd8192);

    // REGISTER WRITES
    write_reg(4'h9, 16'hFFFF);
    read_reg(4'h9, value); check("ki_middle keeps 12 bits", value === 16'h0FFF);
    write_reg(4'h9, 16'd48);
    write_reg(4'hD, 16'hFFFF);
    read_reg(4'hD, value); check("fine_preset keeps enable and 14 bits", value === 16'hBFFF);
    write_reg(4'hD, 16'd0);
    write_reg(4'h1, 16'd5);
    read_reg(4'h1, value); check("n_sel ignores 5", value === 16'd8);
    write_reg(4'h1, 16'd7);
    read_reg(4'h1, value); check("n_sel takes 7", value === 16'd7 && n === 2'd1);
    write_reg(4'h1, 16'd6);
    check("divider code is N - 6 for N = 6", n === 2'd0);
    write_reg(4'h1, 16'd8);
    check("no start while disabled", state === OFF && bias_en === 1'b0);

    // RATIO WRITES AND REQ
    req_before = req;
    write_reg(4'h3, 16'd4);
    check("select follows ratio1 at once", sel1 === 3'd4);
    check("req holds in the write cycle", req === req_before);
    @(posedge clk_ref); #1;
    check("req toggles one cycle after the write", req === ~req_before);
    req_before = req;
    toggles = req_toggles;
    @(negedge clk_ref);
    reg_write = 1'b1;
    reg_addr  = 4'h2;
    reg_wdata = 16'd0;
    @(negedge clk_ref);
    reg_addr  = 4'h4;
    reg_wdata = 16'd2;
    @(negedge clk_ref);
    reg_write = 1'b0;
    cycles(2);
    check("two writes give one req toggle, after the last", req === ~req_before && req_toggles - toggles == 1);
    check("selects written", sel0 === 3'd0 && sel2 === 3'd2);
    write_reg(4'h2, 16'd1);
    write_reg(4'h4, 16'd3);
    write_reg(4'h3, 16'd2);

    // PRESET PATH
    write_reg(4'hA, 16'd3);
    write_reg(4'hC, 16'h0020 | 16'd20);
    write_reg(4'hD, 16'h8000 | 16'd5000);
    force_early = 1'b1;
    forced_early = 1'b0;
    req_before = req;
    write_reg(4'h0, 16'd1);
    cycles(1);
    check("preset start holds the ring in the bias state", state === BIAS && bias_en === 1'b1
          && ring_rst === 1'b1);
    @(negedge clk_ref); #1;
    check("preset codes loaded while the ring is held", ring_rst === 1'b1 && band === 5'd20
          && fine_int === 14'd5000 && fine_prop === 8'd0);
    check("bias filter bypassed in the bias state", bias_filter_bypass === 1'b1);
    wait_state(RESET, 40, taken);
    check("preset start releases the ring after the bias state", taken >= 29 && taken <= 32
          && ring_rst === 1'b0 && band === 5'd20 && fine_int === 14'd5000 && fine_prop === 8'd0);
    check("dividers held first", div_rst === 1'b1 && comb_rst === 1'b1);
    cycles(2);
    check("dividers and outputs released", div_rst === 1'b0 && comb_rst === 1'b0);
    wait_state(TRACK, 8, taken);
    check("preset start enters the tracking gear", state === TRACK && gear === 2'd2);
    check("preset codes loaded", band === 5'd20 && fine_int === 14'd5000 && fine_prop === 8'd0);
    check("req toggled once the outputs ran", req === ~req_before);

    // PI FILTER SIGN AND TIMING
    // The loop closes with the integrator at the preset less Kp / 2 plus half an LSB,
    // 4999 + 3/64 LSB after the first late decision.
    @(negedge clk_ref); #1;
    check("late sets the proportional code to Kp", fine_prop === 8'd3);
    check("loop closes with the integrator Kp / 2 below the preset", fine_int === 14'd4999
          && dut.filter.integrator === 20'(4999 * 64 + 3));
    forced_early = 1'b1;
    @(posedge clk_ref); held_codes = {fine_int, fine_prop}; #1;
    check("codes hold at the rising edge", {fine_int, fine_prop} === held_codes);
    @(negedge clk_ref); #1;
    check("early clears the proportional code at the falling edge", fine_prop === 8'd0
          && fine_int === 14'd4999);
    #10;
    check("codes hold between edges", fine_prop === 8'd0 && fine_int === 14'd4999);
    check("bias filter in use from the preset start's tracking gear", bias_filter_bypass === 1'b0);

    // SATURATION
    // At a rail the sequencer restarts, which in the preset path reloads the preset.
    // The codes are cut off from the ring and the ring set off frequency toward the
    // rail, because the count check in the loop gears would otherwise pull them back.
    // A wrap is a jump across half the range. The integrator's preload moves the
    // integral code back by Kp / 2 where the loop closes, which is no wrap.
    write_reg(4'hB, 16'd4095);
    ring.kfine_scale = 0.0;
    forced_early = 1'b1;
    wrapped = 0;
    toggles = 0;
    held = fine_int;
    start_band = 16383;
    repeat (300) begin
      @(negedge clk_ref); #1;
      if (fine_int > held + 14'd8192 && fine_int != 14'd5000) wrapped++;
      if (state === RESET) toggles++;
      if (fine_int < start_band) start_band = fine_int;
      held = fine_int;
    end
    check("integral code falls to 0 without wrapping", wrapped == 0 && start_band == 0);
    check("integrator rail restarts the sequence", toggles > 0);
    ring.scale = 0.7;
    forced_early = 1'b0;
    wrapped = 0;
    toggles = 0;
    held = fine_int;
    start_band = 0;
    repeat (400) begin
      @(negedge clk_ref); #1;
      if (fine_int + 15'd8192 < held && fine_int != 14'd5000) wrapped++;
      if (fine_int > start_band) start_band = fine_int;
      held = fine_int;
    end
    check("integral code rises to 16383 without wrapping", wrapped == 0 && start_band == 16383);
    ring.scale = 1.0;
    ring.kfine_scale = 1.0;
    write_reg(4'h0, 16'd0);
    cycles(1);
    check("disable switches everything off", bias_en === 1'b0 && ring_rst === 1'b1
          && comb_rst === 1'b1 && div_rst === 1'b1 && state === OFF);
    write_reg(4'hB, 16'd3);
    write_reg(4'hC, 16'd0);
    write_reg(4'hD, 16'd0);
    force_early = 1'b0;

    // COLD START AT N OF 6, 7 AND 8
    for (int divide = 6; divide <= 8; divide++) begin
      restart();
      write_reg(4'h1, 16'(divide));
      write_reg(4'h0, 16'd1);
      enabled_at = $realtime;
      shift_run_worst = 0;
      since_shift = 32;
      carry_checked = 0;
      carry_missed = 0;
      cycles(1);
      check($sformatf("N=%0d bias state first", divide), state === BIAS && ring_rst === 1'b1
            && bias_en === 1'b1 && bias_filter_bypass === 1'b1);
      @(negedge clk_ref); #1;
      check($sformatf("N=%0d search codes loaded while the ring is held", divide),
            ring_rst === 1'b1 && band === 5'd16 && fine_int === 14'd8192 && fine_prop === 8'd0);
      wait_state(RESET, 40, taken);
      check($sformatf("N=%0d bias for 32 cycles", divide), taken >= 29 && taken <= 32);
      wait_state(BAND_SEARCH, 8, taken);
      check($sformatf("N=%0d band search after reset", divide), state === BAND_SEARCH
            && div_rst === 1'b0 && ring_rst === 1'b0 && comb_rst === 1'b1);
      sticky = 1'b1;
      while (state === BAND_SEARCH) begin
        if (bias_filter_bypass !== 1'b1) sticky = 1'b0;
        @(posedge clk_ref); #1;
      end
      check($sformatf("N=%0d bias filter bypassed through the band search", divide), sticky === 1'b1);
      check($sformatf("N=%0d band search ends", divide), state === FINE_SEARCH);
      cycles(1);
      check($sformatf("N=%0d bias filter in use from the fine search on", divide),
            bias_filter_bypass === 1'b0 && fine_prop === 8'd0);
      check($sformatf("N=%0d band within one of the expected", divide),
            band >= expected_band(divide * 25.0e6) - 1 && band <= expected_band(divide * 25.0e6) + 1);
      wait_state(ACQUIRE, 300, taken);
      check($sformatf("N=%0d fine search ends", divide), state === ACQUIRE);
      wait_locked(1200, taken);
      check($sformatf("N=%0d locks", divide), locked === 1'b1 && gear === 2'd2);
      check($sformatf("N=%0d outputs on at lock", divide), comb_rst === 1'b0);
      check($sformatf("N=%0d frequency within 0.3 %%", divide),
            ring.frequency > 0.997 * divide * 25.0e6 && ring.frequency < 1.003 * divide * 25.0e6);
      read_reg(4'hE, value);
      check($sformatf("N=%0d status shows lock and tracking", divide), value[0] === 1'b1
            && value[12:9] === TRACK && value[14:13] === 2'd2 && value[8:4] === band);
      read_reg(4'hF, value);
      check($sformatf("N=%0d status_fine shows the integral code", divide), value[13:0] === fine_int);
      check($sformatf("N=%0d bias filter in use in lock", divide), bias_filter_bypass === 1'b0);
      $display("N=%0d locked %0.2f us after enable, band %0d, int %0d, run after a shift %0d",
               divide, ($realtime - enabled_at) / 1000.0, band, fine_int, shift_run_worst);
      check($sformatf("N=%0d at most %0d decisions of one sign after a gear shift", divide,
                      SHIFT_RUN_LIMIT), shift_run_worst <= SHIFT_RUN_LIMIT);
      check($sformatf("N=%0d integrator moved by -(Kp_new - Kp_old) / 2 at both shifts", divide),
            carry_checked >= 2 && carry_missed == 0);
      cycles(300);
      check($sformatf("N=%0d holds lock for 300 cycles", divide), locked === 1'b1
            && slip === 1'b0);
    end

    // TRACKING GEAR KEEPS LOCK THROUGH A 200 PS STEP
    ref_delay = 0.2;
    max_gear = 2;
    sticky = 1'b1;
    repeat (200) begin
      @(posedge clk_ref); #1;
      if (locked !== 1'b1 || gear !== 2'd2) sticky = 1'b0;
    end
    check("200 ps step keeps lock and gear", sticky === 1'b1 && slip === 1'b0);

    // FREQUENCY STEP IN LOCK
    ring.scale = 0.984;
    taken = 0;
    while (locked === 1'b1 && taken < 40) begin
      @(posedge clk_ref); #1 taken++;
    end
    $display("1.6 %% step cleared locked after %0d cycles", taken);
    check("1.6 % step clears locked within ten cycles", locked === 1'b0 && taken <= 10);
    cycles(4);
    check("slip shown in status", slip === 1'b1);
    check("outputs keep running through a slip", comb_rst === 1'b0);
    wait_locked(1500, taken);
    check("relocks after the step", locked === 1'b1 && comb_rst === 1'b0);
    write_reg(4'hE, 16'd0);
    check("status write clears slip", slip === 1'b0);

    // N_SEL WRITE WHILE LOCKED
    write_reg(4'h1, 16'd7);
    cycles(1);
    check("n_sel write switches the outputs off", comb_rst === 1'b1 && locked === 1'b0);
    wait_state(BAND_SEARCH, 10, taken);
    check("n_sel write reruns the band search", state === BAND_SEARCH);
    cycles(1);
    check("bias filter bypassed again when the searches rerun", bias_filter_bypass === 1'b1);
    wait_locked(2000, taken);
    check("relocks at N = 7", locked === 1'b1 && comb_rst === 1'b0
          && ring.frequency > 0.997 * 175.0e6 && ring.frequency < 1.003 * 175.0e6);

    // STOPPED REFERENCE
    @(posedge clk_ref);
    ref_running = 1'b0;
    #2000;
    check("stopped reference sets ref_lost and clears locked", ref_lost === 1'b1
          && locked === 1'b0);
    ref_running = 1'b1;
    cycles(10);
    check("ref_lost clears when the reference returns", ref_lost === 1'b0);
    read_reg(4'hE, value);
    check("status keeps ref_lost", value[2] === 1'b1);
    wait_locked(1500, taken);
    check("relocks after the reference returns", locked === 1'b1);

    // 128 DECISIONS OF ONE SIGN, THEN A RAIL
    force_early = 1'b1;
    forced_early = 1'b1;
    taken = 0;
    while (locked === 1'b1 && taken < 200) begin
      @(posedge clk_ref); #1 taken++;
    end
    check("128 decisions of one sign drop lock", locked === 1'b0 && taken >= 127 && taken <= 131);
    cycles(1);
    check("loss by decisions keeps the outputs and restarts acquisition", comb_rst === 1'b0
          && state === ACQUIRE);
    ring.kfine_scale = 0.0;
    ring.scale = 1.1;
    wait_state(RESET, 4000, taken);
    check("integrator rail switches the outputs off and reruns the searches", state === RESET
          && comb_rst === 1'b1);
    ring.scale = 1.0;
    ring.kfine_scale = 1.0;
    force_early = 1'b0;
    wait_locked(2000, taken);
    check("relocks after the rail", locked === 1'b1);

    // RELOCK WRITE
    write_reg(4'h0, 16'd3);
    cycles(1);
    check("relock switches the outputs off and reruns the searches", comb_rst === 1'b1
          && locked === 1'b0 && state === RESET);
    wait_locked(2000, taken);
    check("locks again after relock", locked === 1'b1 && comb_rst === 1'b0);
    read_reg(4'hE, value);
    sticky = value[2];
    write_reg(4'hE, 16'd0);
    read_reg(4'hE, value);
    check("status write clears ref_lost", sticky === 1'b1 && value[2] === 1'b0);

    // BAND OVERRIDE
    restart();
    write_reg(4'hC, 16'h0020 | 16'(expected_band(200.0e6)));
    write_reg(4'h0, 16'd1);
    wait_state(RESET, 40, taken);
    wait_state(FINE_SEARCH, 10, taken);
    check("band override skips the band search", state === FINE_SEARCH
          && band === 5'(expected_band(200.0e6)));
    wait_locked(1500, taken);
    check("locks on the override band", locked === 1'b1);
    write_reg(4'hC, 16'd0);

    // WINDOW ENDS SWEPT ACROSS THE DIVIDER WRAP
    // With the ring at exactly N times the reference every window must count
    // exactly, wherever its ends fall in the divider's cycle.
    wrapped = 0;
    for (int step = 0; step < 16; step++) begin
      restart();
      ring.scale = 200.0e6 / (ring.F_BAND0 * (1.0 + ring.BAND_STEP * 18));
      ring.start_delay = step * 5.0 / 16;
      write_reg(4'hC, 16'h0020 | 16'd18);
      write_reg(4'h0, 16'd1);
      wait_state(ACQUIRE, 400, taken);
      if (state !== ACQUIRE || dut.sequencer.fine_target !== 14'd8192) wrapped++;
    end
    check("every window exact across the divider wrap", wrapped == 0);
    ring.start_delay = 0.0;
    write_reg(4'hC, 16'd0);

    // WINDOW END ON A FAILING COUNT
    // A preset start on a ring at exactly N times the reference, with decisions forced
    // too one-sided to lock. The ring is then stepped so that a count fails, and the
    // detector's window is forced to end on the cycle that the failing count completes.
    restart();
    ring.scale = 200.0e6 / (ring.F_BAND0 * (1.0 + ring.BAND_STEP * 18));
    ring.kfine_scale = 0.0;
    write_reg(4'hC, 16'h0020 | 16'd18);
    write_reg(4'hD, 16'h8000 | 16'd8192);
    force_early = 1'b1;
    forced_early = 1'b0;
    write_reg(4'h0, 16'd1);
    wait_state(TRACK, 60, taken);
    taken = 0;
    while (!(dut.sequencer.count_checked && dut.sequencer.count_ok) && taken < 200) begin
      @(posedge clk_ref); #1 taken++;
      forced_early = taken % 16 == 0;
    end
    check("preset start passes a count", state === TRACK && locked === 1'b0 && taken < 200);
    ring.scale = ring.scale * 1.01;
    taken = 0;
    while (dut.sequencer.count_failed !== 1'b1 && taken < 200) begin
      @(posedge clk_ref); #1 taken++;
      forced_early = taken % 16 == 0;
    end
    force dut.sequencer.window_done = 1'b1;
    force dut.sequencer.window_balanced = 1'b1;
    @(posedge clk_ref); #1;
    release dut.sequencer.window_done;
    release dut.sequencer.window_balanced;
    check("window end on a failing count restarts acquisition, no lock", locked === 1'b0
          && state === ACQUIRE);
    force_early = 1'b0;
    write_reg(4'hC, 16'd0);
    write_reg(4'hD, 16'd0);

    // FINE GAIN FAR FROM THE TABLE
    // From 0.7 times on, lock must come within 20 us of the enable.
    foreach (gain_scales[index]) begin
      restart();
      ring.kfine_scale = gain_scales[index];
      write_reg(4'h0, 16'd1);
      enabled_at = $realtime;
      shift_run_worst = 0;
      since_shift = 32;
      carry_checked = 0;
      carry_missed = 0;
      wait_locked(1200, taken);
      check($sformatf("locks with a fine LSB %0.2f times the table's", gain_scales[index]),
            locked === 1'b1 && cal_fail === 1'b0);
      if (gain_scales[index] >= 0.7)
        check($sformatf("locks within 20 us with a fine LSB %0.2f times the table's",
                        gain_scales[index]), $realtime - enabled_at <= 20000.0);
      check($sformatf("at most %0d decisions of one sign after a gear shift with a fine LSB %0.2f times the table's",
                      SHIFT_RUN_LIMIT, gain_scales[index]), shift_run_worst <= SHIFT_RUN_LIMIT);
      check($sformatf("integrator moved by -(Kp_new - Kp_old) / 2 at every shift with a fine LSB %0.2f times the table's",
                      gain_scales[index]), carry_checked >= 2 && carry_missed == 0);
      $display("fine LSB %0.2f times the table's: locked %0d %0.2f us after enable, state %0d, run after a shift %0d",
               gain_scales[index], locked, ($realtime - enabled_at) / 1000.0, state, shift_run_worst);
    end
    ring.kfine_scale = 1.0;

    // RING TOO SLOW
    restart();
    ring.scale = 0.5;
    write_reg(4'h0, 16'd1);
    wait_state(FAIL, 300, taken);
    check("ring too slow fails at band 31", state === FAIL && cal_fail === 1'b1 && band === 5'd31
          && comb_rst === 1'b1);

    // RING TOO FAST
    restart();
    ring.scale = 3.0;
    write_reg(4'h0, 16'd1);
    wait_state(FAIL, 300, taken);
    check("ring too fast fails at band 0", state === FAIL && cal_fail === 1'b1 && band === 5'd0
          && comb_rst === 1'b1);
    read_reg(4'hE, value);
    check("status shows cal_fail", value[1] === 1'b1);

    // RING DEAD
    restart();
    ring.dead = 1'b1;
    write_reg(4'h0, 16'd1);
    wait_state(FAIL, 600, taken);
    check("stopped ring fails", state === FAIL && cal_fail === 1'b1 && comb_rst === 1'b1);

    // OUT OF FINE REACH
    restart();
    ring.scale = 1.0;
    write_reg(4'hC, 16'h0020 | 16'd0);
    write_reg(4'h0, 16'd1);
    wait_state(FAIL, 600, taken);
    check("target beyond the fine reach fails", state === FAIL && cal_fail === 1'b1);
    write_reg(4'hC, 16'd0);
    write_reg(4'h0, 16'd0);

    // FINE DAC LINES ON EVERY CODE
    // Up and down through every code with the loop open, so every top and middle
    // boundary is crossed both ways, then Kp walked bit by bit with the loop closed
    // and the decisions alternating.
    #1 sweep_rst = 1'b0;
    for (int code = 0; code < 16384; code++) begin
      sweep_code = 14'(code);
      sweep_edge();
    end
    for (int code = 16383; code >= 0; code--) begin
      sweep_code = 14'(code);
      sweep_edge();
    end
    check("lines follow every code with the loop open", sweep_misses == 0 && sweep_edges == 32768);
    check("sweep crossed every top and middle boundary both ways",
          top_crossings == 14 && middle_crossings == 126);
    sweep_code = 14'd6100;
    sweep_ki = 12'd700;
    sweep_run = 1'b1;
    for (int bit_index = 0; bit_index < 9; bit_index++) begin
      sweep_kp = bit_index < 8 ? 8'(1 << bit_index) : 8'd255;
      sweep_load = 1'b1;
      sweep_edge();
      sweep_load = 1'b0;
      for (int step = 0; step < 40; step++) begin
        sweep_early = step % 3 == 0 || step >= 30;
        sweep_edge();
      end
    end
    check("lines follow a closed loop through every proportional bit", sweep_misses == 0);

    check("lines agree with the codes after every reference edge", line_misses == 0 && line_edges > 10000);
    $display("fine DAC lines: %0d reference edges and %0d sweep edges checked", line_edges, sweep_edges);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #5ms;
    $display("FAIL testbench timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
