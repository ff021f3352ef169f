// ==============================================================================
// timing_generator.sv
// Conversion sequencer and Gray counter
// ==============================================================================

`timescale 1ns/1ps

module timing_generator #(
  parameter int PIXEL_RESET   = 50,
  parameter int RAMP_PRERUN   = 48,
  parameter int AZ_SETTLE     = 20,
  parameter int AZ_RELEASE    = 4,
  parameter int BS_LEAD       = 16,
  parameter int RAMP_RESET    = 40,
  parameter int LEAD_IN       = 32,
  parameter int RESET_WINDOW  = 64,
  parameter int TRANSFER      = 50,
  parameter int SIGNAL_SHORT  = 128,
  parameter int SIGNAL_LONG   = 1024,
  parameter int END_OF_CYCLE  = 10
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       window,
  output logic       px_rst,
  output logic       px_tx,
  output logic       az,
  output logic       bs,
  output logic       ramp_rst,
  output logic       ramp_run,
  output logic [9:0] count_gray,
  output logic       convert_reset,
  output logic       convert_signal,
  output logic       open_reset,
  output logic       read_reset,
  output logic       read_signal,
  output logic       done
);

  typedef enum logic [3:0] {
    IDLE,
    PIXEL_RESET_PHASE,
    RAMP_PRERUN_PHASE,
    AZ_SETTLE_PHASE,
    RAMP_RESET_BEFORE_RESET,
    LEAD_IN_BEFORE_RESET,
    CONVERT_RESET_PHASE,
    TRANSFER_PHASE,
    RAMP_RESET_BEFORE_SIGNAL,
    LEAD_IN_BEFORE_SIGNAL,
    CONVERT_SIGNAL_PHASE,
    END_PHASE
  } phase_t;

  phase_t     phase, next_phase;
  logic [9:0] index, next_index, last_index;
  logic       window_long, next_window_long;

  // ----------------------------------------------------------------------------
  // Phase lengths
  // ----------------------------------------------------------------------------

  always_comb begin
    case (phase)
      PIXEL_RESET_PHASE:        last_index = 10'(PIXEL_RESET - 1);
      RAMP_PRERUN_PHASE:        last_index = 10'(RAMP_PRERUN - 1);
      AZ_SETTLE_PHASE:          last_index = 10'(AZ_SETTLE - 1);
      RAMP_RESET_BEFORE_RESET,
      RAMP_RESET_BEFORE_SIGNAL: last_index = 10'(RAMP_RESET - 1);
      LEAD_IN_BEFORE_RESET,
      LEAD_IN_BEFORE_SIGNAL:    last_index = 10'(LEAD_IN - 1);
      CONVERT_RESET_PHASE:      last_index = 10'(RESET_WINDOW - 1);
      TRANSFER_PHASE:           last_index = 10'(TRANSFER - 1);
      CONVERT_SIGNAL_PHASE:     last_index = window_long ? 10'(SIGNAL_LONG - 1)
                                                         : 10'(SIGNAL_SHORT - 1);
      END_PHASE:                last_index = 10'(END_OF_CYCLE - 1);
      default:                  last_index = '0;
    endcase
  end

  // ----------------------------------------------------------------------------
  // Next phase
  // ----------------------------------------------------------------------------

  // A start seen in the last count of a cycle begins the next cycle at once,
  // so a start held high gives back-to-back cycles with no idle count.
  always_comb begin
    next_phase       = phase;
    next_index       = index + 10'd1;
    next_window_long = window_long;

    if (phase == IDLE || (phase == END_PHASE && index == last_index)) begin
      next_index = '0;
      if (start) begin
        next_phase       = PIXEL_RESET_PHASE;
        next_window_long = window;
      end else begin
        next_phase = IDLE;
      end
    end else if (index == last_index) begin
      next_index = '0;
      case (phase)
        PIXEL_RESET_PHASE:        next_phase = RAMP_PRERUN_PHASE;
        RAMP_PRERUN_PHASE:        next_phase = AZ_SETTLE_PHASE;
        AZ_SETTLE_PHASE:          next_phase = RAMP_RESET_BEFORE_RESET;
        RAMP_RESET_BEFORE_RESET:  next_phase = LEAD_IN_BEFORE_RESET;
        LEAD_IN_BEFORE_RESET:     next_phase = CONVERT_RESET_PHASE;
        CONVERT_RESET_PHASE:      next_phase = TRANSFER_PHASE;
        TRANSFER_PHASE:           next_phase = RAMP_RESET_BEFORE_SIGNAL;
        RAMP_RESET_BEFORE_SIGNAL: next_phase = LEAD_IN_BEFORE_SIGNAL;
        LEAD_IN_BEFORE_SIGNAL:    next_phase = CONVERT_SIGNAL_PHASE;
        CONVERT_SIGNAL_PHASE:     next_phase = END_PHASE;
        default:                  next_phase = IDLE;
      endcase
    end
  end

  // ----------------------------------------------------------------------------
  // State and registered outputs
  // ----------------------------------------------------------------------------

  // Every output is decoded from the next state into its own flop, so the
  // analog switches and the capture clock gating see glitch-free levels.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase          <= IDLE;
      index          <= '0;
      window_long    <= 1'b0;
      px_rst         <= 1'b0;
      px_tx          <= 1'b0;
      az             <= 1'b0;
      bs             <= 1'b1;
      ramp_rst       <= 1'b1;
      ramp_run       <= 1'b0;
      count_gray     <= '0;
      convert_reset  <= 1'b0;
      convert_signal <= 1'b0;
      open_reset     <= 1'b0;
      read_reset     <= 1'b0;
      read_signal    <= 1'b0;
      done           <= 1'b0;
    end else begin
      phase       <= next_phase;
      index       <= next_index;
      window_long <= next_window_long;

      px_rst   <= next_phase == PIXEL_RESET_PHASE;
      px_tx    <= next_phase == TRANSFER_PHASE;
      ramp_rst <= next_phase == IDLE
                  || next_phase == PIXEL_RESET_PHASE
                  || next_phase == RAMP_RESET_BEFORE_RESET
                  || next_phase == RAMP_RESET_BEFORE_SIGNAL
                  || next_phase == END_PHASE;
      ramp_run <= next_phase == RAMP_PRERUN_PHASE
                  || next_phase == LEAD_IN_BEFORE_RESET
                  || next_phase == CONVERT_RESET_PHASE
                  || next_phase == LEAD_IN_BEFORE_SIGNAL
                  || next_phase == CONVERT_SIGNAL_PHASE;

      // az falls AZ_RELEASE counts before the end of the settle phase
      az <= next_phase == PIXEL_RESET_PHASE
            || next_phase == RAMP_PRERUN_PHASE
            || (next_phase == AZ_SETTLE_PHASE && next_index < 10'(AZ_SETTLE - AZ_RELEASE));

      // bs is high while idle and falls BS_LEAD counts before az, so the
      // auto-zero loop absorbs the sample switches' charge
      bs <= next_phase == IDLE
            || next_phase == END_PHASE
            || next_phase == PIXEL_RESET_PHASE
            || next_phase == RAMP_PRERUN_PHASE
            || (next_phase == AZ_SETTLE_PHASE
                && next_index < 10'(AZ_SETTLE - AZ_RELEASE - BS_LEAD));

      convert_reset  <= next_phase == CONVERT_RESET_PHASE;
      convert_signal <= next_phase == CONVERT_SIGNAL_PHASE;
      done           <= next_phase == END_PHASE && next_index == 10'(END_OF_CYCLE - 1);

      // Column strobes, each high for one count: the reset window's first
      // count, and the second count after each window, when the capture
      // banks have had two periods to settle
      open_reset  <= next_phase == CONVERT_RESET_PHASE && next_index == '0;
      read_reset  <= next_phase == TRANSFER_PHASE && next_index == 10'd1;
      read_signal <= next_phase == END_PHASE && next_index == 10'd1;

      // Count in the windows, hold full scale after them, zero elsewhere
      case (next_phase)
        CONVERT_RESET_PHASE,
        CONVERT_SIGNAL_PHASE:     count_gray <= next_index ^ (next_index >> 1);
        TRANSFER_PHASE,
        END_PHASE:                count_gray <= count_gray;
        default:                  count_gray <= '0;
      endcase
    end
  end

endmodule
