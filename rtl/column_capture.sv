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
  // Window bookkeeping
  // ----------------------------------------------------------------------------

  // The banks are read one clock after their window closes, when no cmp edge
  // can reach them. cmp is sampled each clock only to flag a window that opened
  // with cmp already high.
  logic       cmp_sampled;
  logic       reset_window_q, signal_window_q;
  logic       reset_opened, reset_closed, signal_opened, signal_closed;
  logic [9:0] last_count;
  logic       reset_early, signal_early;
  logic [9:0] reset_count;
  logic       reset_overflow;
  logic [9:0] signal_count;
  logic       signal_overflow;

  assign reset_opened  = convert_reset & ~reset_window_q;
  assign reset_closed  = ~convert_reset & reset_window_q;
  assign signal_opened = convert_signal & ~signal_window_q;
  assign signal_closed = ~convert_signal & signal_window_q;

  // Window result: 0 when early, full scale when no edge came
  always_comb begin
    if (signal_early) begin
      signal_count    = '0;
      signal_overflow = 1'b0;
    end else if (signal_hit) begin
      signal_count    = gray_to_binary(signal_capture);
      signal_overflow = 1'b0;
    end else begin
      signal_count    = gray_to_binary(last_count);
      signal_overflow = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_sampled     <= 1'b0;
      reset_window_q  <= 1'b0;
      signal_window_q <= 1'b0;
      last_count      <= '0;
      reset_early     <= 1'b0;
      signal_early    <= 1'b0;
      reset_count     <= '0;
      reset_overflow  <= 1'b0;
      code            <= '0;
      overflow        <= 1'b0;
      early           <= 1'b0;
      valid           <= 1'b0;
    end else begin
      cmp_sampled     <= cmp;
      reset_window_q  <= convert_reset;
      signal_window_q <= convert_signal;

      if (convert_reset || convert_signal)
        last_count <= count_gray;

      if (reset_opened) begin
        reset_early <= cmp_sampled;
        valid       <= 1'b0;
      end

      if (signal_opened)
        signal_early <= cmp_sampled;

      if (reset_closed) begin
        if (reset_early) begin
          reset_count    <= '0;
          reset_overflow <= 1'b0;
        end else if (reset_hit) begin
          reset_count    <= gray_to_binary(reset_capture);
          reset_overflow <= 1'b0;
        end else begin
          reset_count    <= gray_to_binary(last_count);
          reset_overflow <= 1'b1;
        end
      end

      // Digital CDS. With no reset decision the difference means nothing, so
      // the code is pinned to the top of the range and flagged.
      if (signal_closed) begin
        code     <= reset_overflow ? RESET_OVERFLOW_CODE
                                   : {1'b0, signal_count} - {1'b0, reset_count};
        overflow <= reset_overflow | signal_overflow;
        early    <= reset_early | signal_early;
        valid    <= 1'b1;
      end
    end
  end

endmodule
