// ==============================================================================
// conversion_logic.sv
// Timing and capture logic for mixed-signal benches
// ==============================================================================

`timescale 1ns/1ps

module conversion_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        window,
  input  logic        cmp,
  output logic        px_rst,
  output logic        px_tx,
  output logic        az,
  output logic        bs,
  output logic        ramp_rst,
  output logic        ramp_run,
  output logic        convert_reset,
  output logic        convert_signal,
  output logic        done,
  output logic [10:0] code,
  output logic        overflow,
  output logic        valid,
  output logic        early,
  output logic [9:0]  n_rst,
  output logic [9:0]  n_sig
);

  logic [9:0] count_gray;
  logic       open_reset, read_reset, read_signal;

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

  column_capture capture (
    .rst_n          (rst_n),
    .cmp            (cmp),
    .count_gray     (count_gray),
    .convert_reset  (convert_reset),
    .convert_signal (convert_signal),
    .clk            (clk),
    .open_reset     (open_reset),
    .read_reset     (read_reset),
    .read_signal    (read_signal),
    .code           (code),
    .overflow       (overflow),
    .valid          (valid),
    .early          (early)
  );

  // window results, for the bench's report only
  assign n_rst = capture.reset_count;
  assign n_sig = capture.signal_count;

endmodule
