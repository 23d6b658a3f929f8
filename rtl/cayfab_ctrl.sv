// Control logic of the cayfab PLL, clocked by the reference.

`timescale 1ns / 1ps

module cayfab_ctrl #(
  parameter logic [255:0] FINE_GAIN = cayfab_band_gain::FINE_GAIN
) (
  input  logic        clk_ref,
  input  logic        rst,
  input  logic        early,
  input  logic        clk_ring,
  input  logic        div,
  input  logic [2:0]  div_state,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,

  output logic        bias_en,
  output logic        bias_filter_bypass,
  output logic        ring_rst,
  output logic [4:0]  band,
  output logic [13:0] fine_int,
  output logic [7:0]  fine_prop,
  output logic [21:0] lines_top,      // fine DAC lines, as cayfab_fine_lines gives them
  output logic [21:0] lines_middle,
  output logic [31:0] lines_binary,

  output logic [1:0]  n,              // N - 6
  output logic        div_rst,
  output logic        comb_rst,
  output logic        req,
  output logic [2:0]  sel0,
  output logic [2:0]  sel1,
  output logic [2:0]  sel2,
  output logic [2:0]  sel3,

  output logic [15:0] reg_rdata,
  output logic        locked,
  output logic        cal_fail,
  output logic        ref_lost,
  output logic        slip,
  output logic [3:0]  state,
  output logic [1:0]  gear
);

  // RESETS
  // The divided-clock flops take the reference-domain reset. Its release needs no
  // synchroniser of its own because div_rst holds the divider until well after it,
  // and one clocked by div would swallow the first two divided cycles of a search.
  logic rst_ref, rst_ring, rst_div;

  cayfab_reset_sync ref_reset  (.clk (clk_ref),  .rst_in (rst), .rst_out (rst_ref));
  cayfab_reset_sync ring_reset (.clk (clk_ring), .rst_in (rst), .rst_out (rst_ring));

  assign rst_div = rst_ref;

  // REGISTERS
  logic        enable, power_up, relock;
  logic [3:0]  n_sel;
  logic [7:0]  kp_acquire, kp_middle, kp_track;
  logic [11:0] ki_acquire, ki_middle, ki_track;
  logic        band_override_en, fine_preset_en;
  logic [4:0]  band_override;
  logic [13:0] fine_preset;
  logic        load_selects, locked_ref, ref_lost_event, slip_event;

  cayfab_regs regs (
    .clk_ref, .rst_ref, .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
    .enable, .power_up, .relock, .n_sel,
    .ratio0 (sel0), .ratio1 (sel1), .ratio2 (sel2), .ratio3 (sel3), .req,
    .kp_acquire, .ki_acquire, .kp_middle, .ki_middle, .kp_track, .ki_track,
    .band_override_en, .band_override, .fine_preset_en, .fine_preset,
    .slip_status (slip),
    .load_selects, .locked (locked_ref), .cal_fail, .ref_lost_event, .slip_event,
    .band, .state, .gear, .fine_int
  );

  assign n = 2'(n_sel - 4'd6);

  // RING CYCLE COUNTER
  logic               sample, count_restart, count_busy, count_done, count_valid;
  logic signed [12:0] count_error;
  logic [7:0]         count_cycles;

  cayfab_counter counter (
    .clk_ref, .rst_ref, .n_div (n_sel), .sample, .restart (count_restart),
    .busy (count_busy), .done (count_done), .valid (count_valid),
    .count_error, .cycles (count_cycles),
    .clk_ring, .rst_ring, .state (div_state), .div, .rst_div
  );

  // REFERENCE WATCHDOG
  logic lost_toggle, lost_sync, lost_seen;

  cayfab_watchdog watchdog (
    .clk_ref, .rst_ref, .div, .rst_div, .ref_lost, .lost_toggle
  );

  cayfab_sync lost_synchroniser (.clk (clk_ref), .rst (rst_ref), .d (lost_toggle), .q (lost_sync));

  always_ff @(posedge clk_ref or posedge rst_ref) begin
    if (rst_ref) lost_seen <= 1'b0;
    else         lost_seen <= lost_sync;
  end

  assign ref_lost_event = lost_sync != lost_seen;

  // SLIP DETECTOR
  logic slip_ring, slip_sync;

  cayfab_slip_detect slip_detect (
    .clk_ring, .rst_ring, .clk_ref, .arm (locked_ref), .n_div (n_sel), .state (div_state),
    .slip (slip_ring)
  );

  cayfab_sync slip_synchroniser (.clk (clk_ref), .rst (rst_ref), .d (slip_ring), .q (slip_sync));

  // LOOP FILTER
  logic        loop_run, integrator_load, rail, decision_valid, decision_early;
  logic [13:0] fine_target, fine_code, mean_code;
  logic [19:0] integrator;
  logic [7:0]  kp;
  logic [11:0] ki;

  always_comb begin
    case (gear)
      2'd1:    begin kp = kp_middle;  ki = ki_middle;  end
      2'd2:    begin kp = kp_track;   ki = ki_track;   end
      default: begin kp = kp_acquire; ki = ki_acquire; end
    endcase
  end

  cayfab_pi_filter filter (
    .clk_ref, .rst_ref, .early, .run (loop_run), .load (integrator_load), .load_code (fine_target), .kp, .ki,
    .fine_int, .fine_prop, .fine_code, .mean_code, .integrator, .rail, .decision_valid,
    .decision_early, .lines_top, .lines_middle, .lines_binary
  );

  // LOCK DETECTOR
  logic lock_clear, window_done, window_balanced, long_run;

  cayfab_lock_detect lock_detect (
    .clk_ref, .rst_ref, .clear (lock_clear), .decision_valid, .decision_early,
    .window_done, .window_balanced, .long_run
  );

  // SEQUENCER
  cayfab_sequencer #(.FINE_GAIN (FINE_GAIN)) sequencer (
    .clk_ref, .rst_ref,
    .enable, .power_up, .relock, .n_sel, .band_override_en, .band_override,
    .fine_preset_en, .fine_preset, .kp_middle, .kp_track,
    .sample, .count_restart, .count_busy, .count_done, .count_valid, .count_error,
    .count_cycles,
    .loop_run, .integrator_load, .fine_target, .fine_code, .mean_code, .integrator, .rail,
    .decision_valid, .decision_early, .lock_clear,
    .window_done, .window_balanced, .long_run, .ref_lost_event, .phase_slip (slip_sync),
    .bias_en, .bias_filter_bypass, .ring_rst, .div_rst, .comb_rst, .band, .state, .gear,
    .locked (locked_ref), .cal_fail, .slip_event, .load_selects
  );

  // A stopped reference stops every flop that could clear locked, so the watchdog
  // clears it from the divided-clock side. A slip clears it from the ring side,
  // three reference cycles before the sequencer sees it.
  assign locked = locked_ref && !ref_lost && !slip_ring;

endmodule
