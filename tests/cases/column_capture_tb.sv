// ==============================================================================
// column_capture_tb.sv
// Directed test of the conversion sequence and capture
// ==============================================================================

`timescale 1ns/1ps

module column_capture_tb;

  // ----------------------------------------------------------------------------
  // Expected sequence, in counts of one clock
  // ----------------------------------------------------------------------------

  localparam int  PIXEL_RESET   = 50;
  localparam int  RAMP_PRERUN   = 48;
  localparam int  AZ_SETTLE     = 20;
  localparam int  AZ_RELEASE    = 4;
  localparam int  BS_LEAD       = 16;
  localparam int  RAMP_RESET    = 40;
  localparam int  LEAD_IN       = 32;
  localparam int  RESET_WINDOW  = 64;
  localparam int  TRANSFER      = 50;
  localparam int  SIGNAL_SHORT  = 128;
  localparam int  SIGNAL_LONG   = 1024;
  localparam int  END_OF_CYCLE  = 10;

  localparam int  RESET_OPEN    = PIXEL_RESET + RAMP_PRERUN + AZ_SETTLE + RAMP_RESET + LEAD_IN;
  localparam int  RESET_CLOSE   = RESET_OPEN + RESET_WINDOW;
  localparam int  SIGNAL_OPEN   = RESET_CLOSE + TRANSFER + RAMP_RESET + LEAD_IN;
  localparam int  CYCLE_SHORT   = SIGNAL_OPEN + SIGNAL_SHORT + END_OF_CYCLE;

  localparam longint PERIOD_PS  = 10_000;
  localparam longint NONE       = -1;

  // ----------------------------------------------------------------------------
  // Device under test
  // ----------------------------------------------------------------------------

  logic        clk    = 1'b0;
  logic        rst_n;
  logic        start  = 1'b0;
  logic        window = 1'b0;
  logic        cmp    = 1'b0;
  logic        px_rst, px_tx, az, bs, ramp_rst, ramp_run;
  logic [9:0]  count_gray;
  logic        convert_reset, convert_signal, done;
  logic        open_reset, read_reset, read_signal;
  logic [10:0] code;
  logic        overflow, valid, early;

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

  always #5 clk = ~clk;

  // ----------------------------------------------------------------------------
  // Bookkeeping
  // ----------------------------------------------------------------------------

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("MISS at %0.1f ns: %s", $realtime, what);
    end
  endtask

  function automatic logic [9:0] binary_to_gray(input int value);
    return 10'(value) ^ (10'(value) >> 1);
  endfunction

  // ----------------------------------------------------------------------------
  // Comparator waveform of one cycle
  // ----------------------------------------------------------------------------

  // Edge times are in ps from the clock edge that starts the cycle
  longint edge_time[$];
  bit     edge_level[$];

  task automatic clear_edges();
    edge_time.delete();
    edge_level.delete();
  endtask

  // Insert keeping time order
  task automatic add_edge(input longint time_ps, input bit level);
    int position = 0;
    while (position < edge_time.size() && edge_time[position] <= time_ps)
      position++;
    edge_time.insert(position, time_ps);
    edge_level.insert(position, level);
  endtask

  // Rising edge at a fractional count of a window, NONE for no edge
  function automatic longint at_count(input int window_open, input real counts);
    return window_open * PERIOD_PS + longint'(counts * PERIOD_PS);
  endfunction

  // Typical waveform: cmp low at every ramp reset, high after each decision
  task automatic plan_edges(input bit long_window, input real reset_counts,
                            input real signal_counts);
    int signal_close = SIGNAL_OPEN + (long_window ? SIGNAL_LONG : SIGNAL_SHORT);
    clear_edges();
    if (reset_counts >= 0.0) begin
      add_edge(at_count(RESET_OPEN, reset_counts), 1'b1);
      add_edge((RESET_CLOSE + 20) * PERIOD_PS + 3_000, 1'b0);
    end
    if (signal_counts >= 0.0) begin
      add_edge(at_count(SIGNAL_OPEN, signal_counts), 1'b1);
      add_edge((signal_close + 5) * PERIOD_PS + 3_000, 1'b0);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Reference model of one window
  // ----------------------------------------------------------------------------

  // An edge exactly on a clock edge may land on either side of it, so each
  // window gives one or two accepted outcomes.
  int options;
  int option_count    [2];
  bit option_overflow [2];
  bit option_early    [2];

  task automatic model_window(input int window_open, input int length);
    longint open_ps  = window_open * PERIOD_PS;
    longint close_ps = (window_open + length) * PERIOD_PS;
    bit     level    = 1'b0;
    longint rise     = NONE;
    bit     rise_at_open = 1'b0;

    bit     running  = 1'b0;

    foreach (edge_time[position]) begin
      if (edge_time[position] < open_ps)
        level = edge_level[position];
      else if (edge_level[position] && !running && edge_time[position] == open_ps)
        rise_at_open = 1'b1;
      else if (edge_level[position] && !running && rise == NONE
               && edge_time[position] <= close_ps)
        rise = edge_time[position];
      running = edge_level[position];
    end

    if (level) begin
      options = 1;
      option_count[0] = 0; option_overflow[0] = 0; option_early[0] = 1;
    end else if (rise_at_open) begin
      options = 2;
      option_count[0] = 0; option_overflow[0] = 0; option_early[0] = 1;
      option_count[1] = 0; option_overflow[1] = 0; option_early[1] = 0;
    end else if (rise == NONE) begin
      options = 1;
      option_count[0] = length - 1; option_overflow[0] = 1; option_early[0] = 0;
    end else if (rise == close_ps) begin
      options = 2;
      option_count[0] = length - 1; option_overflow[0] = 0; option_early[0] = 0;
      option_count[1] = length - 1; option_overflow[1] = 1; option_early[1] = 0;
    end else if ((rise - open_ps) % PERIOD_PS == 0) begin
      options = 2;
      option_count[0] = int'((rise - open_ps) / PERIOD_PS) - 1;
      option_count[1] = option_count[0] + 1;
      option_overflow = '{0, 0};
      option_early    = '{0, 0};
    end else begin
      options = 1;
      option_count[0] = int'((rise - open_ps) / PERIOD_PS);
      option_overflow[0] = 0; option_early[0] = 0;
    end

    // A decision by the window's first count reads early
    for (int option = 0; option < options; option++)
      option_early[option] = option_count[option] == 0 && !option_overflow[option];
  endtask

  // ----------------------------------------------------------------------------
  // Expected sequence at one count of the cycle
  // ----------------------------------------------------------------------------

  task automatic expected_outputs(input int index, input bit long_window,
                                  output logic [9:0] outputs, output logic [9:0] count);
    int signal_length = long_window ? SIGNAL_LONG : SIGNAL_SHORT;
    int signal_close  = SIGNAL_OPEN + signal_length;
    int cycle_length  = signal_close + END_OF_CYCLE;
    int az_fall       = PIXEL_RESET + RAMP_PRERUN + AZ_SETTLE - AZ_RELEASE;
    int prerun_start  = PIXEL_RESET;
    int settle_start  = PIXEL_RESET + RAMP_PRERUN;
    int reset_ramp    = settle_start + AZ_SETTLE;
    int lead_reset    = reset_ramp + RAMP_RESET;
    int signal_ramp   = RESET_CLOSE + TRANSFER;
    int lead_signal   = signal_ramp + RAMP_RESET;
    int bs_fall       = az_fall - BS_LEAD;
    logic p_rst, p_tx, a_z, b_s, r_rst, r_run, c_rst, c_sig, d_one;

    p_rst = index < PIXEL_RESET;
    p_tx  = index >= RESET_CLOSE && index < signal_ramp;
    a_z   = index < az_fall;
    b_s   = index < bs_fall || index >= signal_close;
    r_rst = index < prerun_start
            || (index >= reset_ramp && index < lead_reset)
            || (index >= signal_ramp && index < lead_signal)
            || index >= signal_close;
    r_run = (index >= prerun_start && index < settle_start)
            || (index >= lead_reset && index < RESET_CLOSE)
            || (index >= lead_signal && index < signal_close);
    c_rst = index >= RESET_OPEN && index < RESET_CLOSE;
    c_sig = index >= SIGNAL_OPEN && index < signal_close;
    d_one = index == cycle_length - 1;

    if (c_rst)
      count = binary_to_gray(index - RESET_OPEN);
    else if (index >= RESET_CLOSE && index < signal_ramp)
      count = binary_to_gray(RESET_WINDOW - 1);
    else if (c_sig)
      count = binary_to_gray(index - SIGNAL_OPEN);
    else if (index >= signal_close)
      count = binary_to_gray(signal_length - 1);
    else
      count = '0;

    outputs = {p_rst, p_tx, a_z, r_rst, r_run, c_rst, c_sig, d_one, b_s, 1'b0};
  endtask

  // Compares every output at the middle of every count
  task automatic check_sequence(input bit long_window, input string name);
    int          cycle_length = SIGNAL_OPEN + (long_window ? SIGNAL_LONG : SIGNAL_SHORT)
                                + END_OF_CYCLE;
    logic [9:0]  expected, actual, expected_count;
    int          first_miss = -1;
    #5;
    for (int index = 0; index < cycle_length; index++) begin
      expected_outputs(index, long_window, expected, expected_count);
      actual = {px_rst, px_tx, az, ramp_rst, ramp_run, convert_reset, convert_signal,
                done, bs, 1'b0};
      if (first_miss < 0 && (actual !== expected || count_gray !== expected_count)) begin
        first_miss    = index;
        $display("  count %0d: px_rst px_tx az ramp_rst ramp_run convert_reset convert_signal done bs = %b, expected %b; count_gray %b, expected %b",
                 index, actual[9:1], expected[9:1], count_gray, expected_count);
      end
      #10;
    end
    check(first_miss < 0, $sformatf("%s: sequence differs from count %0d", name, first_miss));
  endtask

  // Gray property inside the windows
  int gray_steps     = 0;
  int gray_violations = 0;
  logic [9:0] previous_count = '0;
  logic [9:0] changed_bits;
  always @(posedge clk) begin
    #1;
    changed_bits = count_gray ^ previous_count;
    if ((convert_reset || convert_signal) && changed_bits != '0) begin
      gray_steps++;
      if ($countones(changed_bits) != 1)
        gray_violations++;
    end
    previous_count = count_gray;
  end

  // ----------------------------------------------------------------------------
  // One conversion cycle against the model
  // ----------------------------------------------------------------------------

  int conversions = 0;

  task automatic drive_edges(input realtime cycle_start);
    foreach (edge_time[position]) begin
      #((cycle_start + edge_time[position] / 1000.0) - $realtime);
      cmp = edge_level[position];
    end
  endtask

  task automatic convert(input bit long_window, input string name);
    int          signal_length = long_window ? SIGNAL_LONG : SIGNAL_SHORT;
    int          signal_close  = SIGNAL_OPEN + signal_length;
    int          cycle_length  = signal_close + END_OF_CYCLE;
    int          reset_options, signal_options;
    int          reset_count[2], signal_count[2];
    bit          reset_overflow[2], signal_overflow[2], reset_early[2], signal_early[2];
    bit          matched = 1'b0;
    logic [10:0] want_code;
    bit          want_overflow, want_early;
    realtime     cycle_start;
    string       accepted = "";

    model_window(RESET_OPEN, RESET_WINDOW);
    reset_options = options;
    for (int i = 0; i < 2; i++) begin
      reset_count[i] = option_count[i];
      reset_overflow[i] = option_overflow[i];
      reset_early[i] = option_early[i];
    end
    model_window(SIGNAL_OPEN, signal_length);
    signal_options = options;
    for (int i = 0; i < 2; i++) begin
      signal_count[i] = option_count[i];
      signal_overflow[i] = option_overflow[i];
      signal_early[i] = option_early[i];
    end

    @(negedge clk);
    cmp    = 1'b0;
    window = long_window;
    start  = 1'b1;
    @(posedge clk);
    cycle_start = $realtime;
    @(negedge clk);
    start  = 1'b0;
    window = ~long_window;

    fork
      drive_edges(cycle_start);
      check_sequence(long_window, name);
      begin
        #((cycle_start + (RESET_OPEN + 2) * 10.0 + 5.0) - $realtime);
        check(valid === 1'b0, $sformatf("%s: valid still high in the reset window", name));
        #((cycle_start + (signal_close) * 10.0 - 5.0) - $realtime);
        check(valid === 1'b0, $sformatf("%s: valid high before the signal window closed", name));
        #((cycle_start + (cycle_length - 1) * 10.0 + 5.0) - $realtime);
        for (int r = 0; r < reset_options; r++)
          for (int s = 0; s < signal_options; s++) begin
            want_code     = reset_overflow[r] ? 11'd1023
                                              : 11'(signal_count[s] - reset_count[r]);
            want_overflow = reset_overflow[r] | signal_overflow[s];
            want_early    = reset_early[r] | signal_early[s];
            accepted = {accepted, $sformatf(" %0d/%b/%b", $signed(want_code), want_overflow,
                                            want_early)};
            if (code === want_code && overflow === want_overflow && early === want_early)
              matched = 1'b1;
          end
        check(valid === 1'b1 && done === 1'b1,
              $sformatf("%s: valid %b done %b at the end of the cycle", name, valid, done));
        check(matched, $sformatf("%s: code/overflow/early %0d/%b/%b, accepted%s",
                                 name, $signed(code), overflow, early, accepted));
      end
    join
    conversions++;
  endtask

  // ----------------------------------------------------------------------------
  // Directed cases, run with both signal windows
  // ----------------------------------------------------------------------------

  task automatic directed_cases(input bit long_window);
    int    full_scale = (long_window ? SIGNAL_LONG : SIGNAL_SHORT) - 1;
    int    signal_close = SIGNAL_OPEN + full_scale + 1;
    string tag = long_window ? "1024" : "128";

    // Normal edges
    plan_edges(long_window, 20.3, long_window ? 900.2 : 100.7);
    convert(long_window, {tag, " normal"});
    plan_edges(long_window, 0.5, full_scale + 0.5);
    convert(long_window, {tag, " first and last count"});
    plan_edges(long_window, 50.5, 10.5);
    convert(long_window, {tag, " negative code"});
    plan_edges(long_window, 63.9, 63.95);
    convert(long_window, {tag, " equal counts"});

    // cmp high as a window opens
    clear_edges();
    add_edge((RESET_OPEN - 6) * PERIOD_PS + 2_000, 1'b1);
    add_edge((RESET_CLOSE + 20) * PERIOD_PS, 1'b0);
    add_edge(at_count(SIGNAL_OPEN, 70.5), 1'b1);
    convert(long_window, {tag, " reset early"});

    plan_edges(long_window, 12.5, -1.0);
    add_edge((SIGNAL_OPEN - 3) * PERIOD_PS, 1'b1);
    convert(long_window, {tag, " signal early"});

    clear_edges();
    add_edge(at_count(RESET_OPEN, 9.5), 1'b1);
    convert(long_window, {tag, " cmp high from reset to signal"});

    clear_edges();
    add_edge((RESET_OPEN - 2) * PERIOD_PS, 1'b1);
    add_edge(at_count(RESET_OPEN, 25.5), 1'b0);
    add_edge(at_count(RESET_OPEN, 40.5), 1'b1);
    add_edge((RESET_CLOSE + 20) * PERIOD_PS, 1'b0);
    add_edge(at_count(SIGNAL_OPEN, 33.3), 1'b1);
    convert(long_window, {tag, " early with chatter"});

    // Chatter after a decision
    plan_edges(long_window, 10.5, 44.4);
    add_edge(at_count(RESET_OPEN, 11.2), 1'b0);
    add_edge(at_count(RESET_OPEN, 30.5), 1'b1);
    add_edge(at_count(SIGNAL_OPEN, 45.0), 1'b0);
    add_edge(at_count(SIGNAL_OPEN, 47.7), 1'b1);
    convert(long_window, {tag, " chatter after decision"});

    // No edge in a window
    plan_edges(long_window, 15.5, -1.0);
    convert(long_window, {tag, " signal overflow"});
    plan_edges(long_window, -1.0, 60.5);
    convert(long_window, {tag, " reset overflow"});
    plan_edges(long_window, -1.0, -1.0);
    convert(long_window, {tag, " both overflow"});
    clear_edges();
    add_edge((RESET_CLOSE + 5) * PERIOD_PS + 1_000, 1'b1);
    convert(long_window, {tag, " reset overflow, signal early"});

    // Edges exactly at a count change
    plan_edges(long_window, 31.0, long_window ? 512.0 : 64.0);
    convert(long_window, {tag, " edge at count change"});
    plan_edges(long_window, 1.0, long_window ? 256.0 : 96.0);
    convert(long_window, {tag, " edge at first count change"});
    plan_edges(long_window, 0.0, 5.0);
    convert(long_window, {tag, " edge as reset window opens"});
    plan_edges(long_window, 7.0, full_scale + 1.0);
    convert(long_window, {tag, " edge as signal window closes"});
    plan_edges(long_window, 64.0, 3.5);
    convert(long_window, {tag, " edge as reset window closes"});
  endtask

  // Seeded random cycles, some of them early or without an edge
  task automatic random_cases(input bit long_window, input int count, inout int seed);
    int  signal_length = long_window ? SIGNAL_LONG : SIGNAL_SHORT;
    real reset_counts, signal_counts;
    int  kind;
    for (int n = 0; n < count; n++) begin
      reset_counts  = $urandom(seed) % (RESET_WINDOW * 100) / 100.0;
      signal_counts = $urandom % (signal_length * 100) / 100.0;
      kind = $urandom % 8;
      if (kind == 0) reset_counts = -1.0;
      if (kind == 1) signal_counts = -1.0;
      if (kind == 2) reset_counts = $urandom % RESET_WINDOW;
      if (kind == 3) signal_counts = $urandom % signal_length;
      plan_edges(long_window, reset_counts, signal_counts);
      if (kind == 4)
        add_edge((RESET_OPEN - 1 - $urandom % LEAD_IN) * PERIOD_PS + 500, 1'b1);
      convert(long_window, $sformatf("%0d random %0d (%0.2f, %0.2f)", signal_length, n,
                                     reset_counts, signal_counts));
      seed = seed + 1;
    end
  endtask

  // ----------------------------------------------------------------------------
  // Test sequence
  // ----------------------------------------------------------------------------

  int      seed = 7;
  realtime first_open, second_open;

  initial begin
    // Outputs after reset
    #1 rst_n = 1'b0;
    #22;
    check({px_rst, px_tx, az, ramp_rst, ramp_run, count_gray, convert_reset, convert_signal,
           done, code, overflow, valid, early} === {5'b00010, 10'd0, 3'b000, 11'd0, 3'b000},
          "outputs in reset are not the rest state");
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check({px_rst, px_tx, az, ramp_rst, ramp_run, convert_reset, convert_signal, done} === 8'b00010000,
          "idle outputs are not the rest state");

    directed_cases(1'b0);
    directed_cases(1'b1);
    random_cases(1'b0, 40, seed);
    random_cases(1'b1, 20, seed);

    // Result held while idle
    plan_edges(1'b0, 5.5, 45.5);
    convert(1'b0, "hold before idle");
    repeat (200) @(negedge clk);
    check(valid === 1'b1 && code === 11'd40 && done === 1'b0,
          $sformatf("result not held while idle: valid %b code %0d", valid, code));

    // Back to back with start held high, window latched at start
    @(negedge clk);
    clear_edges();
    cmp    = 1'b0;
    window = 1'b0;
    start  = 1'b1;
    @(posedge convert_reset);
    first_open = $realtime;
    #100 window = 1'b1;
    @(posedge convert_reset);
    second_open = $realtime;
    check(second_open - first_open == CYCLE_SHORT * 10.0,
          $sformatf("back-to-back cycle is %0.1f ns", second_open - first_open));
    @(negedge clk);
    start = 1'b0;
    @(negedge convert_signal);
    check($realtime - second_open == (SIGNAL_OPEN - RESET_OPEN + SIGNAL_LONG) * 10.0,
          "window not latched at start");
    @(posedge done);

    // Reset in the middle of a signal window
    plan_edges(1'b1, 20.5, -1.0);
    fork
      begin
        @(negedge clk);
        window = 1'b1;
        start  = 1'b1;
        @(negedge clk);
        start  = 1'b0;
        @(posedge convert_signal);
        #(300 * 10.0 + 2.0);
        cmp = 1'b1;
        #3 rst_n = 1'b0;
        #1;
        check({px_rst, px_tx, az, ramp_rst, ramp_run, count_gray, convert_reset,
               convert_signal, done, code, overflow, valid, early}
              === {5'b00010, 10'd0, 3'b000, 11'd0, 3'b000},
              "outputs after reset in a window are not the rest state");
        #20 rst_n = 1'b1;
        cmp = 1'b0;
      end
    join
    repeat (5) @(negedge clk);
    plan_edges(1'b0, 8.5, 99.5);
    convert(1'b0, "first cycle after reset");

    check(gray_violations == 0 && gray_steps > 1000,
          $sformatf("Gray count: %0d steps, %0d with more than one bit changed",
                    gray_steps, gray_violations));

    $display("%0d conversions checked", conversions);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #50_000_000;
    $display("MISS: test did not finish");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
