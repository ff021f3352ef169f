// ==============================================================================
// adc_logic.sv
// Timing, column captures and word readout
// ==============================================================================

`timescale 1ns/1ps

module adc_logic #(
  parameter  int COLUMNS     = 8,
  localparam int COLUMN_BITS = COLUMNS > 1 ? $clog2(COLUMNS) : 1
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic                   window,
  input  logic [5:0]             trim_in,
  input  logic [COLUMNS-1:0]     cmp,
  output logic                   px_rst,
  output logic                   px_tx,
  output logic                   az,
  output logic                   bs,
  output logic                   ramp_rst,
  output logic                   ramp_run,
  output logic [5:0]             trim,
  output logic [10:0]            data,
  output logic                   overflow,
  output logic                   early,
  output logic                   valid,
  output logic [COLUMN_BITS-1:0] column
);

  localparam logic [5:0]             TRIM_NOMINAL = 6'd32;
  localparam logic [COLUMN_BITS-1:0] LAST_COLUMN  = COLUMN_BITS'(COLUMNS - 1);

  logic [9:0] count_gray;
  logic       convert_reset, convert_signal, done;
  logic       open_reset, read_reset, read_signal;

  // ----------------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------------

  timing_generator timing (
    .clk            (clk),
    .rst_n          (rst_n),
    .start          (start),
    .window         (window),
    .px_rst         (px_rst),
    .px_tx          (px_tx),
    .az             (az),
    .bs             (bs),
    .ramp_rst       (ramp_rst),
    .ramp_run       (ramp_run),
    .count_gray     (count_gray),
    .convert_reset  (convert_reset),
    .convert_signal (convert_signal),
    .open_reset     (open_reset),
    .read_reset     (read_reset),
    .read_signal    (read_signal),
    .done           (done)
  );

  // ----------------------------------------------------------------------------
  // Column slices
  // ----------------------------------------------------------------------------

  // The slices' registers load only on the three strobes of a cycle, so one
  // gate passes clk to all of them on those counts alone
  logic column_clk;

  clock_gate column_gate (
    .clk       (clk),
    .enable    (open_reset | read_reset | read_signal),
    .gated_clk (column_clk)
  );

  logic [COLUMNS-1:0][10:0] column_code;
  logic [COLUMNS-1:0]       column_overflow;
  logic [COLUMNS-1:0]       column_early;
  logic [COLUMNS-1:0]       column_valid;

  for (genvar index = 0; index < COLUMNS; index++) begin : slice
    column_capture capture (
      .rst_n          (rst_n),
      .cmp            (cmp[index]),
      .count_gray     (count_gray),
      .convert_reset  (convert_reset),
      .convert_signal (convert_signal),
      .clk            (column_clk),
      .open_reset     (open_reset),
      .read_reset     (read_reset),
      .read_signal    (read_signal),
      .code           (column_code[index]),
      .overflow       (column_overflow[index]),
      .valid          (column_valid[index]),
      .early          (column_early[index])
    );
  end

  // ----------------------------------------------------------------------------
  // Trim register
  // ----------------------------------------------------------------------------

  // The generator takes start while idle or in the last count of a cycle
  // (done), and this copy of that rule holds the trim from the count the
  // cycle begins until the next one can begin.
  logic idle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      idle <= 1'b1;
      trim <= TRIM_NOMINAL;
    end else begin
      idle <= (idle | done) & ~start;
      if (idle | done)
        trim <= trim_in;
    end
  end

  // ----------------------------------------------------------------------------
  // Readout
  // ----------------------------------------------------------------------------

  // One word per clock, column 0 first, from the count after the column codes
  // settle. The codes hold until the next signal window closes, at least 514
  // counts later with start held high, so the readout runs on into the next
  // cycle's pixel reset without delaying its start, for up to 506 columns.
  logic                   words_ready, words_ready_q;
  logic                   reading;
  logic [COLUMN_BITS-1:0] word_index;

  assign words_ready = &column_valid;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      words_ready_q <= 1'b0;
      reading       <= 1'b0;
      word_index    <= '0;
      data          <= '0;
      overflow      <= 1'b0;
      early         <= 1'b0;
      valid         <= 1'b0;
      column        <= '0;
    end else begin
      words_ready_q <= words_ready;

      if (words_ready && !words_ready_q) begin
        reading    <= 1'b1;
        word_index <= '0;
      end else if (reading) begin
        reading    <= word_index != LAST_COLUMN;
        word_index <= word_index == LAST_COLUMN ? '0 : word_index + 1'b1;
      end

      valid <= reading;
      if (reading) begin
        data     <= column_code[word_index];
        overflow <= column_overflow[word_index];
        early    <= column_early[word_index];
        column   <= word_index;
      end
    end
  end

endmodule
