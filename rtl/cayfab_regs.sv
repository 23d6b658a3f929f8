// Register file of the PLL, written and read in the reference clock domain.

`timescale 1ns / 1ps

module cayfab_regs (
  input  logic        clk_ref,
  input  logic        rst_ref,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  output logic        enable,
  output logic        power_up,          // enable written from 0 to 1
  output logic        relock,            // relock or n_sel written
  output logic [3:0]  n_sel,
  output logic [2:0]  ratio0,
  output logic [2:0]  ratio1,
  output logic [2:0]  ratio2,
  output logic [2:0]  ratio3,
  output logic        req,
  output logic [7:0]  kp_acquire,
  output logic [11:0] ki_acquire,
  output logic [7:0]  kp_middle,
  output logic [11:0] ki_middle,
  output logic [7:0]  kp_track,
  output logic [11:0] ki_track,
  output logic        band_override_en,
  output logic [4:0]  band_override,
  output logic        fine_preset_en,
  output logic [13:0] fine_preset,

  output logic        slip_status,       // sticky, cleared by a status write

  input  logic        load_selects,      // outputs switched on, reload the combiner
  input  logic        locked,
  input  logic        cal_fail,
  input  logic        ref_lost_event,
  input  logic        slip_event,
  input  logic [4:0]  band,
  input  logic [3:0]  state,
  input  logic [1:0]  gear,
  input  logic [13:0] fine_int
);

  // ADDRESSES
  localparam logic [3:0] ADDR_CTRL          = 4'h0;
  localparam logic [3:0] ADDR_N_SEL         = 4'h1;
  localparam logic [3:0] ADDR_RATIO0        = 4'h2;
  localparam logic [3:0] ADDR_RATIO1        = 4'h3;
  localparam logic [3:0] ADDR_RATIO2        = 4'h4;
  localparam logic [3:0] ADDR_RATIO3        = 4'h5;
  localparam logic [3:0] ADDR_KP_ACQUIRE    = 4'h6;
  localparam logic [3:0] ADDR_KI_ACQUIRE    = 4'h7;
  localparam logic [3:0] ADDR_KP_MIDDLE     = 4'h8;
  localparam logic [3:0] ADDR_KI_MIDDLE     = 4'h9;
  localparam logic [3:0] ADDR_KP_TRACK      = 4'hA;
  localparam logic [3:0] ADDR_KI_TRACK      = 4'hB;
  localparam logic [3:0] ADDR_BAND_OVERRIDE = 4'hC;
  localparam logic [3:0] ADDR_FINE_PRESET   = 4'hD;
  localparam logic [3:0] ADDR_STATUS        = 4'hE;
  localparam logic [3:0] ADDR_STATUS_FINE   = 4'hF;

  // LOOP DESIGN GAINS
  localparam logic [7:0]  KP_ACQUIRE_RESET = 8'd192;
  localparam logic [11:0] KI_ACQUIRE_RESET = 12'd384;
  localparam logic [7:0]  KP_MIDDLE_RESET  = 8'd48;
  localparam logic [11:0] KI_MIDDLE_RESET  = 12'd48;
  localparam logic [7:0]  KP_TRACK_RESET   = 8'd6;
  localparam logic [11:0] KI_TRACK_RESET   = 12'd3;

  logic write_ctrl, write_n_sel, write_ratio, write_status;
  logic n_valid;

  assign write_ctrl   = reg_write && reg_addr == ADDR_CTRL;
  assign write_n_sel  = reg_write && reg_addr == ADDR_N_SEL;
  assign write_ratio  = reg_write && reg_addr >= ADDR_RATIO0 && reg_addr <= ADDR_RATIO3;
  assign write_status = reg_write && reg_addr == ADDR_STATUS;
  assign n_valid      = reg_wdata[3:0] >= 4'd6 && reg_wdata[3:0] <= 4'd8;

  // WRITES
  always_ff @(posedge clk_ref or posedge rst_ref) begin
    if (rst_ref) begin
      enable           <= 1'b0;
      power_up         <= 1'b0;
      relock           <= 1'b0;
      n_sel            <= 4'd8;
      ratio0           <= 3'd1;
      ratio1           <= 3'd2;
      ratio2           <= 3'd3;
      ratio3           <= 3'd4;
      kp_acquire       <= KP_ACQUIRE_RESET;
      ki_acquire       <= KI_ACQUIRE_RESET;
      kp_middle        <= KP_MIDDLE_RESET;
      ki_middle        <= KI_MIDDLE_RESET;
      kp_track         <= KP_TRACK_RESET;
      ki_track         <= KI_TRACK_RESET;
      band_override_en <= 1'b0;
      band_override    <= '0;
      fine_preset_en   <= 1'b0;
      fine_preset      <= '0;
    end else begin
      power_up <= write_ctrl && reg_wdata[0] && !enable;
      relock   <= (write_ctrl && reg_wdata[1] && enable) || (write_n_sel && n_valid);
      if (write_ctrl) enable <= reg_wdata[0];
      if (write_n_sel && n_valid) n_sel <= reg_wdata[3:0];
      if (reg_write) begin
        case (reg_addr)
          ADDR_RATIO0:        ratio0 <= reg_wdata[2:0];
          ADDR_RATIO1:        ratio1 <= reg_wdata[2:0];
          ADDR_RATIO2:        ratio2 <= reg_wdata[2:0];
          ADDR_RATIO3:        ratio3 <= reg_wdata[2:0];
          ADDR_KP_ACQUIRE:    kp_acquire <= reg_wdata[7:0];
          ADDR_KI_ACQUIRE:    ki_acquire <= reg_wdata[11:0];
          ADDR_KP_MIDDLE:     kp_middle <= reg_wdata[7:0];
          ADDR_KI_MIDDLE:     ki_middle <= reg_wdata[11:0];
          ADDR_KP_TRACK:      kp_track <= reg_wdata[7:0];
          ADDR_KI_TRACK:      ki_track <= reg_wdata[11:0];
          ADDR_BAND_OVERRIDE: {band_override_en, band_override} <= reg_wdata[5:0];
          ADDR_FINE_PRESET: begin
            fine_preset_en <= reg_wdata[15];
            fine_preset    <= reg_wdata[13:0];
          end
          default: ;
        endcase
      end
    end
  end

  // COMBINER REQUEST
  // req toggles one cycle after the last select write, so the combiner never
  // loads a select that is still changing.
  logic load_pending;

  always_ff @(posedge clk_ref or posedge rst_ref) begin
    if (rst_ref) begin
      req          <= 1'b0;
      load_pending <= 1'b0;
    end else if (write_ratio || load_selects) begin
      load_pending <= 1'b1;
    end else if (load_pending) begin
      req          <= ~req;
      load_pending <= 1'b0;
    end
  end

  // STICKY STATUS
  logic slip_sticky;
  logic ref_lost_sticky;

  always_ff @(posedge clk_ref or posedge rst_ref) begin
    if (rst_ref) begin
      slip_sticky     <= 1'b0;
      ref_lost_sticky <= 1'b0;
    end else begin
      slip_sticky     <= slip_event || (slip_sticky && !write_status);
      ref_lost_sticky <= ref_lost_event || (ref_lost_sticky && !write_status);
    end
  end

  // READS
  always_comb begin
    case (reg_addr)
      ADDR_CTRL:          reg_rdata = {15'd0, enable};
      ADDR_N_SEL:         reg_rdata = {12'd0, n_sel};
      ADDR_RATIO0:        reg_rdata = {13'd0, ratio0};
      ADDR_RATIO1:        reg_rdata = {13'd0, ratio1};
      ADDR_RATIO2:        reg_rdata = {13'd0, ratio2};
      ADDR_RATIO3:        reg_rdata = {13'd0, ratio3};
      ADDR_KP_ACQUIRE:    reg_rdata = {8'd0, kp_acquire};
      ADDR_KI_ACQUIRE:    reg_rdata = {4'd0, ki_acquire};
      ADDR_KP_MIDDLE:     reg_rdata = {8'd0, kp_middle};
      ADDR_KI_MIDDLE:     reg_rdata = {4'd0, ki_middle};
      ADDR_KP_TRACK:      reg_rdata = {8'd0, kp_track};
      ADDR_KI_TRACK:      reg_rdata = {4'd0, ki_track};
      ADDR_BAND_OVERRIDE: reg_rdata = {10'd0, band_override_en, band_override};
      ADDR_FINE_PRESET:   reg_rdata = {fine_preset_en, 1'b0, fine_preset};
      ADDR_STATUS:        reg_rdata = {1'b0, gear, state, band, slip_sticky, ref_lost_sticky,
                                       cal_fail, locked};
      ADDR_STATUS_FINE:   reg_rdata = {2'd0, fine_int};
      default:            reg_rdata = '0;
    endcase
  end

  assign slip_status = slip_sticky;

endmodule
