// Control logic of the cayfab PLL, clocked by the reference.

`timescale 1ns / 1ps

module cayfab_ctrl (
  input  logic        clk_ref,
  input  logic        rst,
  input  logic        early,
  input  logic        start_tracking,
  input  logic [4:0]  preset_band,
  input  logic [11:0] preset_fine,
  input  logic [3:0]  preset_n_sel,

  input  logic [7:0]  kp_acquire,
  input  logic [7:0]  kp_middle,
  input  logic [7:0]  kp_track,
  input  logic [11:0] ki_acquire,      // 1/64 LSB
  input  logic [11:0] ki_middle,
  input  logic [11:0] ki_track,

  output logic [4:0]  band,
  output logic [11:0] fine,
  output logic [1:0]  n,
  output logic [2:0]  sel0,
  output logic [2:0]  sel1,
  output logic [2:0]  sel2,
  output logic [2:0]  sel3,
  output logic        req,
  output logic        block_rst,       // divider and combiner
  output logic [1:0]  gear,
  output logic        locked
);

  // STATES AND GEARS
  typedef enum logic [2:0] {
    STATE_BIAS,
    STATE_RESET,
    STATE_BAND_SEARCH,
    STATE_FINE_SEARCH,
    STATE_ACQUIRE,
    STATE_MIDDLE,
    STATE_TRACK
  } state_t;

  localparam logic [1:0] GEAR_ACQUIRE = 2'd0;
  localparam logic [1:0] GEAR_MIDDLE  = 2'd1;
  localparam logic [1:0] GEAR_TRACK   = 2'd2;

  localparam int RELEASE_CYCLES = 4;
  localparam logic signed [19:0] INTEGRATOR_MAX = 20'sd262143;
  localparam logic signed [13:0] FINE_MAX = 14'sd4095;

  // RESET SYNCHRONISER
  logic [1:0] rst_pipe;
  logic       rst_sync;

  always_ff @(posedge clk_ref or posedge rst) begin
    if (rst) rst_pipe <= 2'b11;
    else     rst_pipe <= {rst_pipe[0], 1'b0};
  end

  assign rst_sync = rst_pipe[1];

  // SEQUENCER
  state_t     state;
  logic [2:0] release_count;

  always_ff @(posedge clk_ref or posedge rst_sync) begin
    if (rst_sync) begin
      state         <= STATE_RESET;
      release_count <= '0;
    end else begin
      case (state)
        STATE_RESET: begin
          if (release_count == 3'(RELEASE_CYCLES - 1)) begin
            if (start_tracking) state <= STATE_TRACK;
            else                state <= STATE_ACQUIRE;
          end else
            release_count <= release_count + 3'd1;
        end
        default: state <= state;
      endcase
    end
  end

  always_comb begin
    case (state)
      STATE_MIDDLE: gear = GEAR_MIDDLE;
      STATE_TRACK:  gear = GEAR_TRACK;
      default:      gear = GEAR_ACQUIRE;
    endcase
  end

  logic loop_run;

  assign loop_run = (state == STATE_ACQUIRE) || (state == STATE_MIDDLE) || (state == STATE_TRACK);

  // DIVIDER AND COMBINER RESET
  always_ff @(posedge clk_ref or posedge rst_sync) begin
    if (rst_sync) block_rst <= 1'b1;
    else          block_rst <= (state == STATE_RESET) && (release_count < 3'(RELEASE_CYCLES - 2));
  end

  // GAINS
  logic [7:0]  kp;
  logic [11:0] ki;

  always_comb begin
    case (gear)
      GEAR_MIDDLE: begin kp = kp_middle; ki = ki_middle; end
      GEAR_TRACK:  begin kp = kp_track;  ki = ki_track;  end
      default:     begin kp = kp_acquire; ki = ki_acquire; end
    endcase
  end

  // PI FILTER
  // early is sampled on the falling edge without a synchroniser. The detector decides
  // within a few ns of the rising edge and holds its output for a whole cycle.
  logic [17:0] integrator;          // 12 integer, 6 fractional bits
  logic [17:0] integrator_next;
  logic [11:0] fine_next;
  logic signed [19:0] integrator_sum;
  logic signed [13:0] fine_sum;

  always_comb begin
    integrator_sum = early ? $signed({2'b00, integrator}) - $signed({8'd0, ki})
                           : $signed({2'b00, integrator}) + $signed({8'd0, ki});
    if (integrator_sum < 0)
      integrator_next = '0;
    else if (integrator_sum > INTEGRATOR_MAX)
      integrator_next = INTEGRATOR_MAX[17:0];
    else
      integrator_next = integrator_sum[17:0];

    fine_sum = early ? $signed({2'b00, integrator_next[17:6]}) - $signed({6'd0, kp})
                     : $signed({2'b00, integrator_next[17:6]}) + $signed({6'd0, kp});
    if (fine_sum < 0)
      fine_next = '0;
    else if (fine_sum > FINE_MAX)
      fine_next = FINE_MAX[11:0];
    else
      fine_next = fine_sum[11:0];
  end

  // The integrator starts half an LSB up so that a first step either way
  // takes the same number of cycles to move the integer part.
  always_ff @(negedge clk_ref or posedge rst_sync) begin
    if (rst_sync) begin
      integrator <= {12'd2048, 6'd32};
      fine       <= 12'd2048;
      band       <= 5'd16;
    end else if (!loop_run) begin
      integrator <= {preset_fine, 6'd32};
      fine       <= preset_fine;
      band       <= preset_band;
    end else begin
      integrator <= integrator_next;
      fine       <= fine_next;
    end
  end

  // REGISTERS
  logic [3:0] n_sel;

  always_ff @(posedge clk_ref or posedge rst_sync) begin
    if (rst_sync) begin
      n_sel <= 4'd8;
      sel0  <= 3'd1;
      sel1  <= 3'd2;
      sel2  <= 3'd3;
      sel3  <= 3'd4;
      req   <= 1'b0;
    end else if (state == STATE_RESET) begin
      n_sel <= (preset_n_sel >= 4'd6 && preset_n_sel <= 4'd8) ? preset_n_sel : 4'd8;
    end
  end

  assign n = 2'(n_sel - 4'd6);

  // LOCK DETECTION
  assign locked = 1'b0;

endmodule
