// ==============================================================================
// column_capture.sv
// Comparator-clocked count capture and digital CDS
// ==============================================================================

`timescale 1ns/1ps

module column_capture (
  input  logic        rst_n,
  input  logic        cmp,
  input  logic [9:0]  count_gray,
  input  logic        convert_reset,
  input  logic        convert_signal,
  input  logic        clk,
  input  logic        open_reset,
  input  logic        read_reset,
  input  logic        read_signal,
  output logic [10:0] code,
  output logic        overflow,
  output logic        valid,
  output logic        early
);

  localparam logic [10:0] RESET_OVERFLOW_CODE = 11'd1023;

  function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
    for (int bit_index = 0; bit_index < 10; bit_index++)
      gray_to_binary[bit_index] = ^(gray >> bit_index);
  endfunction

  // ----------------------------------------------------------------------------
  // Capture on the comparator edge
  // ----------------------------------------------------------------------------

  // Each window has its own capture bank, clocked by cmp gated with that
  // window. A cmp already high as the window opens gives a gated edge at the
  // opening, which captures count 0. Only the first edge in a window is kept,
  // so comparator chatter after the decision is ignored. The count is Gray
  // coded, so an edge at a count change resolves to one of the two counts.
  logic       reset_edge, signal_edge;
  logic       reset_bank_clear_n, signal_bank_clear_n;
  logic       reset_hit, signal_hit;
  logic [9:0] reset_capture, signal_capture;

  assign reset_edge  = cmp & convert_reset;
  assign signal_edge = cmp & convert_signal;

  // A bank is cleared during the other window, after its value has been read
  assign reset_bank_clear_n  = rst_n & ~convert_signal;
  assign signal_bank_clear_n = rst_n & ~convert_reset;

  always_ff @(posedge reset_edge or negedge reset_bank_clear_n) begin
    if (!reset_bank_clear_n) begin
      reset_hit     <= 1'b0;
      reset_capture <= '0;
    end else if (!reset_hit) begin
      reset_hit     <= 1'b1;
      reset_capture <= count_gray;
    end
  end

  always_ff @(posedge signal_edge or negedge signal_bank_clear_n) begin
    if (!signal_bank_clear_n) begin
      signal_hit     <= 1'b0;
      signal_capture <= '0;
    end else if (!signal_hit) begin
      signal_hit     <= 1'b1;
      signal_capture <= count_gray;
    end
  end

  // ----------------------------------------------------------------------------
  // Window results
  // ----------------------------------------------------------------------------

  // The sequencer's strobes read a bank in the second count after its window
  // closes. Its last edge can come as late as the closing clock edge plus the
  // gate's delay, so the read gets two periods, and the bank then holds until
  // the other window clears it. The count holds its last value of the window
  // until then, which is the reading of a bank with no edge. clk only clocks
  // the strobes' loads, so the array may give it a gate that passes only
  // those three counts of a cycle. cmp itself is never sampled by clk: a bank
  // that caught count 0 flags the window early, since its comparator had
  // decided by the window's first count, which also covers a cmp already high
  // as the window opened.
  logic [9:0] held_count;
  logic [9:0] reset_gray, signal_gray;
  logic       reset_early_now, signal_early;
  logic [9:0] reset_count;
  logic       reset_overflow, reset_early;
  logic [9:0] signal_count;

  // The count reaches the slice's logic only outside the windows, where it
  // holds still, so the decoder doesn't toggle with every count
  assign held_count      = (convert_reset | convert_signal) ? '0 : count_gray;
  assign reset_gray      = reset_hit  ? reset_capture  : held_count;
  assign signal_gray     = signal_hit ? signal_capture : held_count;
  assign reset_early_now = reset_hit  & (reset_capture  == '0);
  assign signal_early    = signal_hit & (signal_capture == '0);
  assign signal_count    = gray_to_binary(signal_gray);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_count    <= '0;
      reset_overflow <= 1'b0;
      reset_early    <= 1'b0;
      code           <= '0;
      overflow       <= 1'b0;
      early          <= 1'b0;
      valid          <= 1'b0;
    end else begin
      if (open_reset)
        valid <= 1'b0;

      if (read_reset) begin
        reset_count    <= gray_to_binary(reset_gray);
        reset_overflow <= ~reset_hit;
        reset_early    <= reset_early_now;
      end

      // Digital CDS. With no reset decision the difference means nothing, so
      // the code is pinned to the top of the range and flagged.
      if (read_signal) begin
        code     <= reset_overflow ? RESET_OVERFLOW_CODE
                                   : {1'b0, signal_count} - {1'b0, reset_count};
        overflow <= reset_overflow | ~signal_hit;
        early    <= reset_early | signal_early;
        valid    <= 1'b1;
      end
    end
  end

endmodule
