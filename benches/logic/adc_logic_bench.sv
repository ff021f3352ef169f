// ==============================================================================
// adc_logic_bench.sv
// Self-checking bench of adc_logic against model vectors
// ==============================================================================

`timescale 1ns/1ps

module adc_logic_bench;

  parameter int COLUMNS = 8;

  localparam int  COLUMN_BITS = COLUMNS > 1 ? $clog2(COLUMNS) : 1;
  localparam int  CYCLE_LIMIT = 4000;
  localparam real NONE        = -1.0;
  localparam real EDGE_MARGIN = 0.1;

  // ----------------------------------------------------------------------------
  // Device under test
  // ----------------------------------------------------------------------------

  logic                   clk     = 1'b0;
  logic                   rst_n;
  logic                   start   = 1'b0;
  logic                   window  = 1'b0;
  logic [5:0]             trim_in = '0;
  logic [COLUMNS-1:0]     cmp     = '0;
  logic                   px_rst, px_tx, az, bs, ramp_rst, ramp_run;
  logic [5:0]             trim;
  logic [10:0]            data;
  logic                   overflow, early, valid;
  logic [COLUMN_BITS-1:0] column;

  // The default column count is the one under test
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
  // Vectors
  // ----------------------------------------------------------------------------

  int  conversions = 0;
  bit  vector_window [$];
  int  vector_trim   [$];
  real reset_ns      [$];
  real signal_ns     [$];
  int  want_code     [$];
  bit  want_overflow [$];
  bit  want_early    [$];
  int  vector_errors = 0;

  task automatic vector_error(input int line_number, input string what);
    vector_errors++;
    $display("vector error: line %0d: %s", line_number, what);
  endtask

  // A time is a non-negative number or "none"
  task automatic read_time(input string text, input int line_number, output real value);
    string rest;
    real   offset;
    value = NONE;
    if (text == "none")
      return;
    if ($sscanf(text, "%f%s", value, rest) != 1 || value < 0.0 || value > 1.0e6) begin
      vector_error(line_number, {"bad time ", text});
      value = NONE;
      return;
    end
    // 0 is cmp high from the lead-in's first count
    offset = value - 10.0 * $floor(value / 10.0);
    if (value > 0.0 && (offset < EDGE_MARGIN || offset > 10.0 - EDGE_MARGIN))
      vector_error(line_number, {"time on a clock edge ", text});
  endtask

  task automatic read_vectors(input string path);
    int    file, line_number, fields, next_column;
    string line, keyword, name_1, name_2, name_3, name_4, name_5, extra;
    string reset_text, signal_text;
    int    index, window_value, trim_value, column_value, code_value, overflow_value;
    int    early_value;
    real   reset_value, signal_value;

    file = $fopen(path, "r");
    if (file == 0) begin
      vector_error(0, {"cannot open ", path});
      return;
    end

    line_number = 0;
    next_column = COLUMNS;
    while ($fgets(line, file) != 0) begin
      line_number++;
      if ($sscanf(line, "%s", keyword) != 1 || keyword.substr(0, 0) == "#")
        continue;

      if (keyword == "conversion") begin
        fields = $sscanf(line, "%s %d %s %d %s %d %s", keyword, index, name_1, window_value,
                         name_2, trim_value, extra);
        if (fields != 6 || name_1 != "window" || name_2 != "trim"
            || window_value < 0 || window_value > 1 || trim_value < 0 || trim_value > 63) begin
          vector_error(line_number, "bad conversion line");
          continue;
        end
        if (index != conversions)
          vector_error(line_number, $sformatf("conversion %0d out of order", index));
        if (next_column != COLUMNS && conversions > 0)
          vector_error(line_number, $sformatf("conversion %0d has %0d columns",
                                              conversions - 1, next_column));
        vector_window.push_back(window_value != 0);
        vector_trim.push_back(trim_value);
        conversions++;
        next_column = 0;

      end else if (keyword == "column") begin
        fields = $sscanf(line, "%s %d %s %s %s %s %s %d %s %d %s %d %s", keyword, column_value,
                         name_1, reset_text, name_2, signal_text, name_3, code_value, name_4,
                         overflow_value, name_5, early_value, extra);
        if (fields != 12 || name_1 != "reset_ns" || name_2 != "signal_ns" || name_3 != "code"
            || name_4 != "overflow" || name_5 != "early" || code_value < -1024
            || code_value > 1023 || overflow_value < 0 || overflow_value > 1
            || early_value < 0 || early_value > 1) begin
          vector_error(line_number, "bad column line");
          continue;
        end
        if (conversions == 0 || column_value != next_column) begin
          vector_error(line_number, $sformatf("column %0d out of order", column_value));
          continue;
        end
        read_time(reset_text, line_number, reset_value);
        read_time(signal_text, line_number, signal_value);
        reset_ns.push_back(reset_value);
        signal_ns.push_back(signal_value);
        want_code.push_back(code_value);
        want_overflow.push_back(overflow_value != 0);
        want_early.push_back(early_value != 0);
        next_column++;

      end else begin
        vector_error(line_number, {"unknown item ", keyword});
      end
    end
    $fclose(file);

    if (conversions == 0)
      vector_error(line_number, "no conversions");
    else if (next_column != COLUMNS)
      vector_error(line_number, $sformatf("conversion %0d has %0d columns",
                                          conversions - 1, next_column));
  endtask

  // ----------------------------------------------------------------------------
  // Mismatch count
  // ----------------------------------------------------------------------------

  int mismatches          = 0;
  int conversions_checked = 0;

  task automatic mismatch(input string what);
    mismatches++;
    $display("mismatch: %s", what);
  endtask

  // ----------------------------------------------------------------------------
  // Comparators
  // ----------------------------------------------------------------------------

  // A conversion is counted as px_rst rises. The pre-run also raises
  // ramp_run, but with az high, so a rising ramp_run with az low is a lead-in.
  int   active       = -1;
  int   lead_ins     = 0;
  int   signals_done = 0;
  real  delay_ns [COLUMNS];
  event arm;

  always @(posedge px_rst) begin
    active++;
    lead_ins = 0;
  end

  always @(posedge ramp_run) begin
    if (az === 1'b0 && active >= 0 && active < conversions && lead_ins < 2) begin
      for (int index = 0; index < COLUMNS; index++)
        delay_ns[index] = lead_ins == 0 ? reset_ns[active * COLUMNS + index]
                                        : signal_ns[active * COLUMNS + index];
      lead_ins++;
      -> arm;
    end
  end

  always @(negedge ramp_run)
    if (lead_ins == 2)
      signals_done = active + 1;

  // A raise still pending when ramp_rst rises belongs to a window already
  // closed, so it is dropped.
  for (genvar index = 0; index < COLUMNS; index++) begin : comparator
    always @(arm) begin
      if (delay_ns[index] >= 0.0) begin
        fork
          #(delay_ns[index]) cmp[index] = 1'b1;
          @(posedge ramp_rst);
        join_any
        disable fork;
      end
    end
  end

  always @(posedge ramp_rst)
    cmp = '0;

  // ----------------------------------------------------------------------------
  // Trim register
  // ----------------------------------------------------------------------------

  // Checked after every clock: a cycle takes trim_in as it starts and holds
  // it, and trim follows trim_in between cycles.
  logic [5:0] trim_in_before, held_trim;
  logic       done_before, px_rst_before;
  bit         cycle_running = 1'b0;
  logic [5:0] want_trim;

  always @(posedge clk) begin
    trim_in_before = trim_in;
    done_before    = dut.done;
    px_rst_before  = px_rst;
    #1;
    if (rst_n) begin
      if (px_rst && !px_rst_before) begin
        cycle_running = 1'b1;
        held_trim     = trim_in_before;
        want_trim     = trim_in_before;
        if (active < conversions && trim_in_before != 6'(vector_trim[active]))
          mismatch($sformatf("conversion %0d: trim_in %0d at the start, vector %0d",
                             active, trim_in_before, vector_trim[active]));
      end else if (done_before) begin
        cycle_running = 1'b0;
        want_trim     = trim_in_before;
      end else begin
        want_trim = cycle_running ? held_trim : trim_in_before;
      end
      if (trim !== want_trim)
        mismatch($sformatf("conversion %0d: trim %0d at %0.1f ns, expected %0d",
                           active, trim, $realtime, want_trim));
    end
  end

  // ----------------------------------------------------------------------------
  // Readout
  // ----------------------------------------------------------------------------

  int words = 0;

  always @(negedge clk) begin
    int conversion, slot, entry;
    if (rst_n && valid !== 1'b0) begin
      conversion = words / COLUMNS;
      slot       = words % COLUMNS;
      entry      = words;
      words++;
      if (valid !== 1'b1)
        mismatch($sformatf("valid is %b at %0.1f ns", valid, $realtime));
      else if (conversion >= conversions)
        mismatch($sformatf("word on column %0d after the last conversion", column));
      else begin
        if (column !== COLUMN_BITS'(slot))
          mismatch($sformatf("conversion %0d column %0d: word on column %0d",
                             conversion, slot, column));
        if (signals_done != conversion + 1)
          mismatch($sformatf("conversion %0d column %0d: word read with %0d signal windows done",
                             conversion, slot, signals_done));
        if (data !== 11'(want_code[entry]) || overflow !== want_overflow[entry]
            || early !== want_early[entry])
          mismatch($sformatf("conversion %0d column %0d: code %0d overflow %b early %b, expected code %0d overflow %b early %b",
                             conversion, slot, $signed(data), overflow, early,
                             want_code[entry], want_overflow[entry], want_early[entry]));
        if (slot == COLUMNS - 1)
          conversions_checked++;
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Conversions
  // ----------------------------------------------------------------------------

  // Every fourth conversion holds start high, so the next cycle begins in its
  // last count and its readout runs into the next pixel reset. The window and
  // trim inputs change once a cycle has started, and must not reach it.
  string path;
  int    clocks;
  bit    chained;

  initial begin
    if ($bits(dut.cmp) != COLUMNS) begin
      $display("bench error: adc_logic has %0d columns, the bench %0d", $bits(dut.cmp), COLUMNS);
      $finish(0);
    end
    if (!$value$plusargs("vectors=%s", path)) begin
      $display("bench error: no +vectors=FILE");
      $finish(0);
    end
    read_vectors(path);
    if (vector_errors > 0)
      $finish(0);

    // The capture banks clear on an edge of reset, so reset falls after time 0
    #1 rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    for (int conversion = 0; conversion < conversions; conversion++) begin
      window  = vector_window[conversion];
      trim_in = 6'(vector_trim[conversion]);
      start   = 1'b1;
      @(negedge clk);
      if (px_rst !== 1'b1) begin
        $display("bench error: conversion %0d did not start", conversion);
        $finish(0);
      end

      chained = conversion % 4 == 3 && conversion + 1 < conversions;
      start   = chained;
      window  = ~window;
      clocks  = 0;
      while (dut.done !== 1'b1) begin
        trim_in = 6'($urandom);
        @(negedge clk);
        if (++clocks > CYCLE_LIMIT) begin
          $display("bench error: conversion %0d did not finish", conversion);
          $finish(0);
        end
      end

      if (!chained) begin
        start = 1'b0;
        repeat (1 + conversion % 7) begin
          @(negedge clk);
          trim_in = 6'($urandom);
        end
        @(negedge clk);
      end
    end

    // last readout
    repeat (COLUMNS + 20) @(negedge clk);
    for (int entry = words; entry < conversions * COLUMNS; entry++)
      mismatch($sformatf("conversion %0d column %0d: no word read out",
                         entry / COLUMNS, entry % COLUMNS));

    $display("mismatches = %0d", mismatches);
    $display("conversions_checked = %0d", conversions_checked);
    $finish(0);
  end

endmodule
