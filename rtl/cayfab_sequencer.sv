// Start-up sequencer with the band and fine searches, gear shifts and lock.

`timescale 1ns / 1ps

module cayfab_sequencer #(
  // Fine LSB per count of a 64-cycle window at N = 8, one byte a band (band 0 lowest)
  parameter logic [255:0] FINE_GAIN = cayfab_band_gain::FINE_GAIN
) (
  input  logic               clk_ref,
  input  logic               rst_ref,

  // REGISTERS
  input  logic               enable,
  input  logic               power_up,
  input  logic               relock,
  input  logic [3:0]         n_sel,
  input  logic               band_override_en,
  input  logic [4:0]         band_override,
  input  logic               fine_preset_en,
  input  logic [13:0]        fine_preset,
  input  logic [7:0]         kp_middle,
  input  logic [7:0]         kp_track,

  // RING CYCLE COUNTER
  output logic               sample,
  output logic               count_restart,
  input  logic               count_busy,
  input  logic               count_done,
  input  logic               count_valid,
  input  logic signed [12:0] count_error,
  input  logic [7:0]         count_cycles,

  // LOOP FILTER AND DETECTOR
  output logic               loop_run,
  output logic               integrator_load,
  output logic [13:0]        fine_target,
  input  logic [13:0]        fine_code,
  input  logic [13:0]        mean_code,
  input  logic [19:0]        integrator,        // 1/64 LSB
  input  logic               rail,
  input  logic               decision_valid,
  input  logic               decision_early,
  output logic               lock_clear,
  input  logic               window_done,
  input  logic               window_balanced,
  input  logic               long_run,
  input  logic               ref_lost_event,
  input  logic               phase_slip,

  // CONTROLS AND STATUS
  output logic               bias_en,
  output logic               bias_filter_bypass,
  output logic               ring_rst,
  output logic               div_rst,
  output logic               comb_rst,
  output logic [4:0]         band,
  output logic [3:0]         state,
  output logic [1:0]         gear,
  output logic               locked,
  output logic               cal_fail,
  output logic               slip_event,
  output logic               load_selects
);

  // STATES
  localparam logic [3:0] STATE_OFF         = 4'd0;
  localparam logic [3:0] STATE_BIAS        = 4'd1;
  localparam logic [3:0] STATE_RESET       = 4'd2;
  localparam logic [3:0] STATE_BAND_SEARCH = 4'd3;
  localparam logic [3:0] STATE_FINE_SEARCH = 4'd4;
  localparam logic [3:0] STATE_ACQUIRE     = 4'd5;
  localparam logic [3:0] STATE_MIDDLE      = 4'd6;
  localparam logic [3:0] STATE_TRACK       = 4'd7;
  localparam logic [3:0] STATE_RECOUNT     = 4'd8;
  localparam logic [3:0] STATE_FAIL        = 4'd9;

  localparam int BIAS_CYCLES = 32;
  localparam int RESET_CYCLES = 4;
  localparam int PRESET_RELEASE = 2;
  localparam int RESTART_CYCLES = 3;
  localparam int SETTLE_WINDOW = 24;
  localparam int SETTLE_LONGEST = 31;
  localparam int CAPTURE_TIMEOUT = 16;
  localparam logic [13:0] FINE_MID = 14'd8192;

  // Measurement steps of a counting window
  localparam logic [1:0] MEASURE_START = 2'd0;
  localparam logic [1:0] MEASURE_WAIT  = 2'd1;
  localparam logic [1:0] MEASURE_END   = 2'd2;
  localparam logic [1:0] MEASURE_IDLE  = 2'd3;

  logic [1:0]  measure;
  logic [7:0]  timer;
  logic [6:0]  window_cycles;
  logic [1:0]  window_log;            // 0, 1, 2 for 16, 32, 64 cycles
  logic [2:0]  band_bit;
  logic        band_zero_check;
  logic        fine_repeat;           // second 64-cycle window of the fine search
  logic        preset;
  logic        loop_closed;
  logic        outputs_on;
  logic [19:0] settle_min;
  logic [19:0] settle_max;
  logic [5:0]  settle_count;
  logic        settle_armed;
  logic [19:0] settle_fine;           // sum of fine_code over the window
  logic        decision_last;
  logic signed [9:0] monitor_error;
  logic [7:0]  monitor_cycles;
  logic        count_ok;
  logic        count_checked;

  // WINDOW RESULT
  // A window whose captures never return is read as a count of zero, so a stopped
  // ring ends the band search at band 31 and fails.
  logic               measuring;
  logic               result_ready;
  logic signed [12:0] window_error;
  logic               capture_lost;

  assign measuring = state == STATE_BAND_SEARCH || state == STATE_FINE_SEARCH
                  || state == STATE_RECOUNT;

  assign capture_lost = (measure == MEASURE_START && timer == 8'(CAPTURE_TIMEOUT))
                     || (measure == MEASURE_WAIT && timer == 8'(window_cycles - 7'd1) && count_busy)
                     || (measure == MEASURE_END && timer == 8'(CAPTURE_TIMEOUT));
  assign result_ready = measuring && (capture_lost || (measure == MEASURE_END && count_done));
  assign window_error = (capture_lost || !count_valid)
                      ? -$signed({1'b0, 12'(window_cycles) * 12'(n_sel)}) : count_error;

  // PROPORTIONAL FINE CORRECTION
  // Fine moves by the counted error, scaled to counts per 64 cycles, times a gain in
  // LSB per count with 6 fractional bits. The table gives error * gain * 512 / (N * 64),
  // with 256 / N rounded.
  logic signed [14:0] held_rate;
  logic [15:0]        gain;
  logic               gain_measured;
  logic               quotient_done;
  logic [15:0]        measured_gain;
  logic [7:0]         fine_gain;
  logic [5:0]         per_n;
  logic [15:0]        table_gain;
  logic signed [14:0] rate;
  logic signed [14:0] correction_rate;
  logic [15:0]        correction_gain;
  logic [13:0]        fine_corrected;

  assign fine_gain  = FINE_GAIN[8 * band +: 8];
  assign table_gain = 16'(fine_gain) * 16'(per_n) * 16'd2;
  assign rate       = 15'(window_error) <<< (2 - window_log);

  function automatic logic [13:0] corrected(input logic [13:0] code,
                                            input logic signed [14:0] error_rate,
                                            input logic [15:0] step_gain);
    logic signed [31:0] product;
    logic signed [31:0] step;
    logic signed [15:0] sum;
    product = error_rate * $signed({1'b0, step_gain});
    step    = product >>> 6;
    if (step > 32'sd16383)
      step = 32'sd16383;
    else if (step < -32'sd16383)
      step = -32'sd16383;
    sum = $signed({2'b00, code}) - 16'(step);
    if (sum < 0)
      return '0;
    else if (sum > 16'sd16383)
      return 14'd16383;
    else
      return sum[13:0];
  endfunction

  always_comb begin
    case (n_sel)
      4'd6:    per_n = 6'd43;
      4'd7:    per_n = 6'd37;
      default: per_n = 6'd32;
    endcase
    correction_rate = quotient_done ? held_rate : rate;
    correction_gain = quotient_done ? measured_gain : (gain_measured ? gain : table_gain);
    fine_corrected  = corrected(fine_target, correction_rate, correction_gain);
  end

  // MEASURED FINE GAIN
  // From the 32-cycle window on, the gain is taken from how far the last correction
  // moved the count, held within a factor of two of the table, because the LSB differs
  // between corners. Small moves are left to the gain in use, since the quantization of
  // the two windows would swamp them.
  logic signed [14:0] previous_rate;
  logic signed [15:0] previous_step;
  logic signed [15:0] rate_change;
  logic               quotient_start;
  logic [19:0]        quotient_dividend;
  logic [14:0]        quotient_divisor;
  logic [19:0]        quotient;
  logic               measure_gain;

  logic signed [15:0] gain_threshold;

  assign rate_change    = 16'(rate) - 16'(previous_rate);
  assign gain_threshold = window_log == 2'd2 ? 16'sd8 : 16'sd16;
  assign measure_gain = previous_step != 0
                     && (previous_step > 0 ? rate_change >= gain_threshold : rate_change <= -gain_threshold);

  cayfab_quotient #(.WIDTH (20), .DIVISOR_WIDTH (15)) gain_divider (
    .clk      (clk_ref),
    .rst      (rst_ref),
    .start    (quotient_start),
    .dividend (quotient_dividend),
    .divisor  (quotient_divisor),
    .busy     (),
    .done     (quotient_done),
    .quotient (quotient)
  );

  logic [19:0] gain_low;
  logic [19:0] gain_high;

  assign gain_low      = {5'd0, table_gain[15:1]};
  assign gain_high     = {3'd0, table_gain, 1'b0};
  assign measured_gain = quotient > gain_high ? gain_high[15:0]
                       : quotient < gain_low  ? gain_low[15:0] : quotient[15:0];

  logic signed [12:0] error_magnitude;
  assign error_magnitude = window_error < 0 ? -window_error : window_error;

  // MONITOR IN THE LOOP GEARS
  logic signed [9:0] monitor_sum;
  logic [7:0]        monitor_total;

  logic              count_failed;
  logic [13:0]       integrator_corrected;

  assign monitor_sum   = monitor_error + 10'(count_error);
  assign monitor_total = monitor_cycles + count_cycles;
  assign count_failed  = count_done && count_valid && monitor_total >= 8'd64
                      && (monitor_sum > 10'sd1 || monitor_sum < -10'sd1);

  // The count spans 64 to about 72 cycles but is taken as a 64-cycle rate, which
  // overshoots by up to an eighth. That is harmless because the next count corrects it.
  assign integrator_corrected = corrected(mean_code, 15'(monitor_sum),
                                          gain_measured ? gain : table_gain);

  // GEAR SETTLING
  // A window runs from one change of the decisions to early to another, 24 to 31 cycles
  // later, so the phase error is near zero at both ends and the mean of fine_int +
  // fine_prop over it is the ring's code to within Kp / 24.
  logic [19:0] settle_next_min;
  logic [19:0] settle_next_max;
  logic        settled;
  logic        crossing;
  logic [15:0] settle_reciprocal;     // 2^20 / window length
  logic [13:0] settle_mean;
  logic [7:0]  kp_next;

  assign settle_next_min = integrator < settle_min ? integrator : settle_min;
  assign settle_next_max = integrator > settle_max ? integrator : settle_max;
  // The next gear's proportional path swings from 0 to its Kp about the mean, so it
  // pulls against a code error of at most half its Kp. The range is taken with the
  // integrator's fraction, because the integer part of a three-decision limit cycle
  // in the middle gear spans 2 or 3 LSB by its fractional phase alone.
  assign kp_next = state == STATE_ACQUIRE ? kp_middle : kp_track;
  assign settled = (settle_next_max - settle_next_min) < {7'd0, kp_next, 5'd0};
  assign crossing = decision_valid && decision_early && !decision_last;

  always_comb begin
    case (settle_count)
      6'd24:   settle_reciprocal = 16'd43691;
      6'd25:   settle_reciprocal = 16'd41943;
      6'd26:   settle_reciprocal = 16'd40330;
      6'd27:   settle_reciprocal = 16'd38836;
      6'd28:   settle_reciprocal = 16'd37449;
      6'd29:   settle_reciprocal = 16'd36158;
      6'd30:   settle_reciprocal = 16'd34953;
      default: settle_reciprocal = 16'd33825;
    endcase
    settle_mean = 14'((36'(settle_fine) * 36'(settle_reciprocal) + 36'(1 << 19)) >> 20);
  end

  // SEQUENCER
  task automatic start_window(input logic [1:0] length_log);
    measure       <= MEASURE_START;
    timer         <= '0;
    window_log    <= length_log;
    window_cycles <= 7'd16 << length_log;
  endtask

  task automatic start_band_window();
    measure       <= MEASURE_START;
    timer         <= '0;
    window_log    <= 2'd0;
    window_cycles <= 7'd8;
  endtask

  // After a fine correction: the next window, or the end of the search
  task automatic next_fine_window(input logic signed [14:0] magnitude);
    if (window_log != 2'd2) begin
      start_window(window_log + 2'd1);
    end else if (magnitude <= 15'sd4) begin
      enter_acquire();
    end else if (!fine_repeat) begin
      fine_repeat <= 1'b1;
      start_window(2'd2);
    end else begin
      state    <= STATE_FAIL;
      cal_fail <= 1'b1;
    end
  endtask

  task automatic enter_acquire();
    state         <= STATE_ACQUIRE;
    timer         <= '0;
    loop_closed   <= 1'b0;
    locked        <= 1'b0;
    div_rst       <= 1'b1;
    count_restart <= 1'b1;
    lock_clear    <= 1'b1;
  endtask

  task automatic enter_reset();
    state       <= STATE_RESET;
    timer       <= '0;
    locked      <= 1'b0;
    cal_fail    <= 1'b0;
    outputs_on  <= 1'b0;
    div_rst     <= 1'b1;
    loop_closed <= 1'b0;
  endtask

  always_ff @(posedge clk_ref or posedge rst_ref) begin
    if (rst_ref) begin
      state           <= STATE_OFF;
      measure         <= MEASURE_START;
      timer           <= '0;
      window_cycles   <= 7'd8;
      window_log      <= '0;
      band            <= 5'd16;
      band_bit        <= 3'd4;
      band_zero_check <= 1'b0;
      fine_repeat     <= 1'b0;
      fine_target     <= FINE_MID;
      gain            <= '0;
      gain_measured   <= 1'b0;
      quotient_start  <= 1'b0;
      quotient_dividend <= '0;
      quotient_divisor  <= '0;
      held_rate       <= '0;
      previous_rate   <= '0;
      previous_step   <= '0;
      preset          <= 1'b0;
      loop_closed     <= 1'b0;
      outputs_on      <= 1'b0;
      div_rst         <= 1'b1;
      locked          <= 1'b0;
      cal_fail        <= 1'b0;
      slip_event      <= 1'b0;
      load_selects    <= 1'b0;
      count_restart   <= 1'b0;
      lock_clear      <= 1'b0;
      integrator_load <= 1'b0;
      settle_min      <= '0;
      settle_max      <= '0;
      settle_count    <= '0;
      settle_armed    <= 1'b0;
      settle_fine     <= '0;
      decision_last   <= 1'b0;
      monitor_error   <= '0;
      monitor_cycles  <= '0;
      count_ok        <= 1'b0;
      count_checked   <= 1'b0;
    end else begin
      slip_event     <= 1'b0;
      quotient_start <= 1'b0;
      load_selects   <= 1'b0;
      count_restart <= 1'b0;
      lock_clear    <= 1'b0;
      integrator_load <= 1'b0;
      timer         <= timer + 8'd1;
      if (decision_valid) decision_last <= decision_early;

      if (!enable) begin
        state       <= STATE_OFF;
        locked      <= 1'b0;
        cal_fail    <= 1'b0;
        outputs_on  <= 1'b0;
        div_rst     <= 1'b1;
        loop_closed <= 1'b0;
      end else if (power_up) begin
        // Every start holds the ring in the bias state with its first codes on the
        // DACs, so the fine DAC's references have settled when the ring is released.
        preset      <= band_override_en && fine_preset_en;
        gain_measured <= 1'b0;
        state       <= STATE_BIAS;
        band        <= band_override_en ? band_override : 5'd16;
        fine_target <= (band_override_en && fine_preset_en) ? fine_preset : FINE_MID;
        timer       <= '0;
        locked      <= 1'b0;
        cal_fail    <= 1'b0;
        outputs_on  <= 1'b0;
        div_rst     <= 1'b1;
        loop_closed <= 1'b0;
      end else if (relock) begin
        preset        <= band_override_en && fine_preset_en;
        gain_measured <= 1'b0;
        enter_reset();
      end else begin
        case (state)

          // POWER-UP
          STATE_BIAS: begin
            if (timer == 8'(BIAS_CYCLES - 1)) begin
              state <= STATE_RESET;
              timer <= '0;
            end
          end

          STATE_RESET: begin
            if (preset) begin
              band        <= band_override;
              fine_target <= fine_preset;
              if (timer == 8'(PRESET_RELEASE - 1)) begin
                div_rst      <= 1'b0;
                outputs_on   <= 1'b1;
                load_selects <= 1'b1;
              end
              if (timer == 8'(RESET_CYCLES - 1)) begin
                state         <= STATE_TRACK;
                loop_closed   <= 1'b1;
                count_restart <= 1'b1;
                lock_clear    <= 1'b1;
                count_checked <= 1'b0;
                monitor_error <= '0;
                monitor_cycles <= '0;
              end
            end else if (timer == 8'(RESET_CYCLES - 1)) begin
              div_rst <= 1'b0;
              start_band_window();
              if (band_override_en) begin
                band        <= band_override;
                fine_target   <= FINE_MID;
                fine_repeat   <= 1'b0;
                gain_measured <= 1'b0;
                state       <= STATE_FINE_SEARCH;
                start_window(2'd0);
              end else begin
                band            <= 5'd16;
                band_bit        <= 3'd4;
                band_zero_check <= 1'b0;
                fine_target     <= FINE_MID;
                state           <= STATE_BAND_SEARCH;
              end
            end
          end

          // BAND SEARCH
          STATE_BAND_SEARCH: begin
            if (result_ready) begin
              if (band_zero_check) begin
                if (window_error > 13'sd1) begin
                  state    <= STATE_FAIL;
                  cal_fail <= 1'b1;
                end else begin
                  state         <= STATE_FINE_SEARCH;
                  fine_repeat   <= 1'b0;
                  gain_measured <= 1'b0;
                  start_window(2'd0);
                end
              end else if (band_bit == 3'd0) begin
                if (band == 5'd31 && window_error < -13'sd1) begin
                  state    <= STATE_FAIL;
                  cal_fail <= 1'b1;
                end else if (band == 5'd1 && window_error > 13'sd0) begin
                  band            <= 5'd0;
                  band_zero_check <= 1'b1;
                  start_band_window();
                end else begin
                  if (window_error > 13'sd0) band[0] <= 1'b0;
                  state         <= STATE_FINE_SEARCH;
                  fine_repeat   <= 1'b0;
                  gain_measured <= 1'b0;
                  start_window(2'd0);
                end
              end else begin
                if (window_error > 13'sd0) band[band_bit] <= 1'b0;
                band[band_bit - 3'd1] <= 1'b1;
                band_bit <= band_bit - 3'd1;
                start_band_window();
              end
            end
          end

          // FINE SEARCH
          STATE_FINE_SEARCH: begin
            if (quotient_done) begin
              fine_target   <= fine_corrected;
              gain          <= measured_gain;
              gain_measured <= 1'b1;
              previous_rate <= held_rate;
              previous_step <= 16'(fine_corrected) - 16'(fine_target);
              next_fine_window(held_rate < 0 ? -held_rate : held_rate);
            end else if (result_ready) begin
              if (window_log != 2'd0 && measure_gain) begin
                held_rate         <= rate;
                quotient_dividend <= {previous_step < 0 ? 14'(-previous_step) : 14'(previous_step), 6'd0};
                quotient_divisor  <= rate_change < 0 ? 15'(-rate_change) : 15'(rate_change);
                quotient_start    <= 1'b1;
                measure           <= MEASURE_IDLE;
              end else begin
                fine_target   <= fine_corrected;
                previous_rate <= rate;
                previous_step <= 16'(fine_corrected) - 16'(fine_target);
                next_fine_window(15'(error_magnitude));
              end
            end
          end

          // RECOUNT AFTER A SLIP
          STATE_RECOUNT: begin
            if (result_ready) begin
              fine_target <= fine_corrected;
              enter_acquire();
            end
          end

          // LOOP GEARS
          STATE_ACQUIRE, STATE_MIDDLE, STATE_TRACK: begin
            if (!loop_closed) begin
              if (timer == 8'd0) div_rst <= 1'b0;
              if (timer == 8'(RESTART_CYCLES - 1)) begin
                loop_closed    <= 1'b1;
                settle_min     <= integrator;
                settle_max     <= integrator;
                settle_armed   <= 1'b0;
                monitor_error  <= '0;
                monitor_cycles <= '0;
                count_checked  <= 1'b0;
              end
            end else if (rail) begin
              enter_reset();
            end else begin

              // Gear shifts
              // A window restarts when the integrator's range over it reaches half the
              // next gear's Kp. The next gear starts from the window's mean code, and the
              // filter loads its integrator half the new Kp below it.
              if (crossing && (!settle_armed || settle_count >= 6'(SETTLE_WINDOW))) begin
                settle_armed <= 1'b1;
                settle_count <= 6'd1;
                settle_fine  <= {6'd0, fine_code};
                settle_min   <= integrator;
                settle_max   <= integrator;
                if (settle_armed && settled && state != STATE_TRACK) begin
                  settle_armed    <= 1'b0;
                  fine_target     <= settle_mean;
                  integrator_load <= 1'b1;
                  if (state == STATE_ACQUIRE) begin
                    state <= STATE_MIDDLE;
                  end else begin
                    state      <= STATE_TRACK;
                    lock_clear <= 1'b1;
                  end
                end
              end else if (settle_armed) begin
                if (!settled || settle_count == 6'(SETTLE_LONGEST)) begin
                  settle_armed <= 1'b0;
                end else begin
                  settle_count <= settle_count + 6'd1;
                  settle_fine  <= settle_fine + {6'd0, fine_code};
                  settle_min   <= settle_next_min;
                  settle_max   <= settle_next_max;
                end
              end

              // Frequency and phase monitor
              if (count_done && count_valid) begin
                if (monitor_total >= 8'd64) begin
                  count_ok       <= monitor_sum <= 10'sd1 && monitor_sum >= -10'sd1;
                  count_checked  <= 1'b1;
                  monitor_error  <= '0;
                  monitor_cycles <= '0;
                end else begin
                  monitor_error  <= monitor_sum;
                  monitor_cycles <= monitor_total;
                end
              end

              // Lock and its loss
              // count_ok is the last count's, so a count that fails in this cycle must
              // hold lock off too, or the failure would be dropped.
              if (state == STATE_TRACK && !locked && window_done && window_balanced
                  && count_checked && count_ok && !count_failed) begin
                locked <= 1'b1;
                if (!outputs_on) begin
                  outputs_on   <= 1'b1;
                  load_selects <= 1'b1;
                end
              // A run of 128 decisions of one sign restarts the acquisition gear in any
              // gear, since a slower gear that lags a drift at its integrator's slew never
              // fails a count. The divider restart brings the phase error within one ring
              // period.
              end else if (long_run || (locked && ref_lost_event)) begin
                fine_target <= mean_code;
                enter_acquire();
              end else if (locked && phase_slip) begin
                locked      <= 1'b0;
                slip_event  <= 1'b1;
                loop_closed <= 1'b0;
                fine_target <= fine_code;
                state       <= STATE_RECOUNT;
                start_window(2'd1);

              // A count more than one ring cycle off in any gear moves the integrator by
              // the counted error and restarts the acquisition gear. The bang-bang
              // decisions of a loop that slips cycles say nothing about frequency, and
              // the integrator of the slower gears cannot follow a fast drift.
              end else if (count_failed) begin
                slip_event  <= locked;
                fine_target <= integrator_corrected;
                enter_acquire();
              end
            end
          end

          default: ;
        endcase

        // A stopped reference ends any search or gear that was running when it stopped
        if (ref_lost_event && state != STATE_OFF && state != STATE_BIAS
            && state != STATE_FAIL && !locked) begin
          if (measuring && state != STATE_RECOUNT) enter_reset();
          else if (state != STATE_RESET) begin
            fine_target <= fine_code;
            enter_acquire();
          end
        end

        // Counting windows
        if (measuring && !result_ready) begin
          case (measure)
            MEASURE_START: if (!count_busy) begin
              measure <= MEASURE_WAIT;
              timer   <= '0;
            end
            MEASURE_WAIT: if (timer == 8'(window_cycles - 7'd1)) begin
              measure <= MEASURE_END;
              timer   <= '0;
            end
            default: ;
          endcase
        end
      end
    end
  end

  // CAPTURE REQUESTS
  always_comb begin
    sample = 1'b0;
    if (measuring && !result_ready)
      sample = (measure == MEASURE_START && !count_busy)
            || (measure == MEASURE_WAIT && timer == 8'(window_cycles - 7'd1));
    else if ((state == STATE_ACQUIRE || state == STATE_MIDDLE || state == STATE_TRACK)
             && loop_closed)
      sample = !count_busy;
  end

  // BIAS FILTER BYPASS
  // High from reset through the bias state and the band search, and again whenever
  // both searches rerun. It is registered from the state, one cycle after it, so that
  // the switch never sees a decode glitch.
  always_ff @(posedge clk_ref or posedge rst_ref) begin
    if (rst_ref) bias_filter_bypass <= 1'b1;
    else         bias_filter_bypass <= state == STATE_OFF || state == STATE_BIAS
                                    || state == STATE_RESET || state == STATE_BAND_SEARCH;
  end

  // OUTPUTS
  assign bias_en  = state != STATE_OFF;
  assign ring_rst = state == STATE_OFF || state == STATE_BIAS;
  assign comb_rst = !outputs_on;
  assign loop_run = loop_closed && (state == STATE_ACQUIRE || state == STATE_MIDDLE
                                    || state == STATE_TRACK);

  always_comb begin
    case (state)
      STATE_MIDDLE: gear = 2'd1;
      STATE_TRACK:  gear = 2'd2;
      default:      gear = 2'd0;
    endcase
  end

endmodule
