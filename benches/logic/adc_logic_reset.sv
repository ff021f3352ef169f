// ==============================================================================
// adc_logic_reset.sv
// Unknown outputs of adc_logic after reset
// ==============================================================================

`timescale 1ns/1ps

module adc_logic_reset;

  parameter int COLUMNS = 8;

  localparam int COLUMN_BITS  = COLUMNS > 1 ? $clog2(COLUMNS) : 1;
  localparam int OUTPUT_BITS  = 6 + 6 + 11 + 3 + COLUMN_BITS;
  localparam int IDLE_CLOCKS  = 200;
  localparam int CYCLE_LIMIT  = 4000;

  // ----------------------------------------------------------------------------
  // Device under test
  // ----------------------------------------------------------------------------

  logic                   clk     = 1'b0;
  logic                   rst_n;
  logic                   start   = 1'b0;
  logic                   window  = 1'b0;
  logic [5:0]             trim_in = 6'd45;
  logic [COLUMNS-1:0]     cmp     = '0;
  logic                   px_rst, px_tx, az, bs, ramp_rst, ramp_run;
  logic [5:0]             trim;
  logic [10:0]            data;
  logic                   overflow, early, valid;
  logic [COLUMN_BITS-1:0] column;

  adc_logic dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (start),
    .window   (window),
    .trim_in  (trim_in),
    .cmp      (cmp),
    .px_rst   (px_rst),
    .px_tx    (px_tx),
    .az       (az),
    .bs       (bs),
    .ramp_rst (ramp_rst),
    .ramp_run (ramp_run),
    .trim     (trim),
    .data     (data),
    .overflow (overflow),
    .early    (early),
    .valid    (valid),
    .column   (column)
  );

  always #5 clk = ~clk;

  // ----------------------------------------------------------------------------
  // Unknown bits
  // ----------------------------------------------------------------------------

  // Every output bit is watched from the first clock in reset, at each clock
  // edge and each change. A bit counts once, however often it is unknown.
  logic [OUTPUT_BITS-1:0] outputs, unknown;
  bit                     watching = 1'b0;

  assign outputs = {px_rst, px_tx, az, bs, ramp_rst, ramp_run, trim, data,
                    overflow, early, valid, column};

  function automatic string bit_name(input int position);
    int offset = position;
    if (offset < COLUMN_BITS) return $sformatf("column[%0d]", offset);
    offset -= COLUMN_BITS;
    if (offset == 0) return "valid";
    if (offset == 1) return "early";
    if (offset == 2) return "overflow";
    offset -= 3;
    if (offset < 11) return $sformatf("data[%0d]", offset);
    offset -= 11;
    if (offset < 6) return $sformatf("trim[%0d]", offset);
    offset -= 6;
    case (offset)
      0:       return "ramp_run";
      1:       return "ramp_rst";
      2:       return "bs";
      3:       return "az";
      4:       return "px_tx";
      default: return "px_rst";
    endcase
  endfunction

  task automatic look(input string when);
    if (!watching)
      return;
    for (int position = 0; position < OUTPUT_BITS; position++)
      if ((outputs[position] === 1'bx || outputs[position] === 1'bz) && !unknown[position]) begin
        unknown[position] = 1'b1;
        $display("unknown: %s is %b at %0.1f ns, %s", bit_name(position), outputs[position],
                 $realtime, when);
      end
  endtask

  string phase = "in reset";

  always @(posedge clk or negedge clk or outputs) begin
    #0.001;
    look(phase);
  end

  // ----------------------------------------------------------------------------
  // One conversion, every column deciding in both windows
  // ----------------------------------------------------------------------------

  int clocks;
  int words = 0;

  always @(posedge clk)
    if (valid === 1'b1)
      words++;

  task automatic convert();
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    for (int lead_in = 0; lead_in < 2; lead_in++) begin
      do @(posedge ramp_run); while (az !== 1'b0);
      #400.0;
      for (int index = 0; index < COLUMNS; index++) begin
        cmp[index] = 1'b1;
        #7.5;
      end
      @(posedge ramp_rst);
      cmp = '0;
    end
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  initial begin
    unknown = '0;
    if ($bits(dut.cmp) != COLUMNS) begin
      $display("bench error: adc_logic has %0d columns, the bench %0d", $bits(dut.cmp), COLUMNS);
      $finish(0);
    end

    // reset from power-up, released after some clocks
    #1 rst_n = 1'b0;
    @(posedge clk);
    #1 watching = 1'b1;
    repeat (20) @(negedge clk);
    rst_n = 1'b1;
    phase = "idle after reset";
    repeat (IDLE_CLOCKS) @(negedge clk);

    phase = "in the first conversion";
    convert();
    phase = "in the first readout";
    repeat (COLUMNS + 20) @(negedge clk);
    if (words != COLUMNS) begin
      $display("bench error: %0d words read out after the first conversion", words);
      $finish(0);
    end

    // reset again inside a signal window, with comparators high
    phase = "in the second conversion";
    window = 1'b1;
    start  = 1'b1;
    @(negedge clk);
    start  = 1'b0;
    clocks = 0;
    while (dut.convert_signal !== 1'b1 && clocks++ < CYCLE_LIMIT)
      @(negedge clk);
    repeat (300) @(negedge clk);
    cmp   = '1;
    #3.2;
    rst_n = 1'b0;
    phase = "in reset inside a window";
    repeat (10) @(negedge clk);
    cmp   = '0;
    rst_n = 1'b1;
    phase = "idle after the second reset";
    repeat (IDLE_CLOCKS) @(negedge clk);

    if (clocks > CYCLE_LIMIT)
      $display("bench error: the second conversion never reached its signal window");
    else
      $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
