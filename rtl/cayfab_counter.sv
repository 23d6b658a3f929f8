// Ring-cycle counter from the divided-clock count Q and the divider state R.

`timescale 1ns / 1ps

module cayfab_counter (
  input  logic               clk_ref,
  input  logic               rst_ref,
  input  logic [3:0]         n_div,         // 6, 7 or 8
  input  logic               sample,        // capture {Q, R} at this reference edge
  input  logic               restart,       // divider restarted, forget the last capture
  output logic               busy,
  output logic               done,          // one cycle after the capture returns
  output logic               valid,         // count_error spans two captures of one divider run
  output logic signed [12:0] count_error,   // ring cycles counted minus N per reference cycle
  output logic [7:0]         cycles,        // reference cycles between the two captures

  input  logic               clk_ring,
  input  logic               rst_ring,
  input  logic [2:0]         state,
  input  logic               div,
  input  logic               rst_div
);

  localparam int Q_BITS = 10;

  // DIVIDED-CLOCK COUNT
  logic [Q_BITS-1:0] quotient;

  always_ff @(posedge div or posedge rst_div) begin
    if (rst_div) quotient <= '0;
    else         quotient <= quotient + 1'b1;
  end

  // CAPTURE ON ONE RING EDGE
  logic [Q_BITS+2:0] word;
  logic              captured;

  cayfab_handshake #(.WIDTH (Q_BITS + 3)) capture (
    .clk_src  (clk_ref),
    .rst_src  (rst_ref),
    .request  (sample),
    .busy     (busy),
    .done     (captured),
    .word     (word),
    .clk_dst  (clk_ring),
    .rst_dst  (rst_ring),
    .data_dst ({quotient, state})
  );

  // REFERENCE CYCLE STAMPS
  logic [7:0] cycle_count;
  logic [7:0] stamp_request;
  logic [7:0] stamp_last;
  logic       pending_valid;
  logic       last_valid;

  always_ff @(posedge clk_ref or posedge rst_ref) begin
    if (rst_ref) cycle_count <= '0;
    else         cycle_count <= cycle_count + 8'd1;
  end

  always_ff @(posedge clk_ref or posedge rst_ref) begin
    if (rst_ref) begin
      stamp_request <= '0;
      pending_valid <= 1'b0;
    end else if (restart) begin
      pending_valid <= 1'b0;
    end else if (sample && !busy) begin
      stamp_request <= cycle_count;
      pending_valid <= 1'b1;
    end
  end

  // COUNT BETWEEN CAPTURES
  // Q wraps, so only its difference is used. R may step back across a wrap of
  // the divider, which the signed sum takes care of.
  logic [Q_BITS-1:0] quotient_last;
  logic [2:0]        remainder_last;
  logic [Q_BITS-1:0] quotient_step;
  logic [7:0]        stamp_step;
  logic signed [13:0] count;

  assign quotient_step = word[Q_BITS+2:3] - quotient_last;
  assign stamp_step    = stamp_request - stamp_last;
  assign count = $signed({1'b0, 13'(quotient_step) * 13'(n_div)})
               + $signed({11'd0, word[2:0]}) - $signed({11'd0, remainder_last});

  always_ff @(posedge clk_ref or posedge rst_ref) begin
    if (rst_ref) begin
      quotient_last  <= '0;
      remainder_last <= '0;
      stamp_last     <= '0;
      last_valid     <= 1'b0;
      done           <= 1'b0;
      valid          <= 1'b0;
      count_error    <= '0;
      cycles         <= '0;
    end else if (restart) begin
      last_valid <= 1'b0;
      done       <= 1'b0;
      valid      <= 1'b0;
    end else begin
      done <= captured;
      if (captured) begin
        quotient_last  <= word[Q_BITS+2:3];
        remainder_last <= word[2:0];
        stamp_last     <= stamp_request;
        last_valid     <= pending_valid;
        valid          <= pending_valid && last_valid;
        cycles         <= stamp_step;
        count_error    <= 13'(count - $signed({1'b0, 13'(stamp_step) * 13'(n_div)}));
      end
    end
  end

endmodule
