// Plays decision sequences into the controller under Verilator and reports each row's result.
`timescale 1ns / 1ps

module controller_bench_tb;

  parameter int PRE_STEPS = 32;

  localparam real PERIOD = 400.0;
  localparam real SETTLING = 150.0;  // comparator and level shifter, after the falling edge
  localparam int MAX_ROWS = 8192;
  localparam int RESET_STEPS = 32;
  localparam int SIGNAL_STEPS = 288;
  localparam int ROW_LIMIT = 2 * (PRE_STEPS + 338) + 20;  // steps allowed for a row to finish
  localparam int RESULT_STEPS = 4;  // steps waited after a row for its valid pulse

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic cmp = 1'b1;
  logic row_sel, row_rst, clamp, ramp_rst, cmp_en, valid, over;
  logic [7:0] code;

  controller #(
      .PRE_STEPS(PRE_STEPS)
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .cmp(cmp),
      .row_sel(row_sel),
      .row_rst(row_rst),
      .clamp(clamp),
      .ramp_rst(ramp_rst),
      .cmp_en(cmp_en),
      .code(code),
      .valid(valid),
      .over(over)
  );

  always #(PERIOD / 2) clk = ~clk;

  // STIMULUS
  // One line a row: start held into the next row, idle steps before the row's
  // start, then the reset and signal decisions as 0 and 1, step 0 first.
  int rows = 0;
  bit hold[MAX_ROWS];
  int idle_steps[MAX_ROWS];
  logic [RESET_STEPS-1:0] reset_decisions[MAX_ROWS];
  logic [SIGNAL_STEPS-1:0] signal_decisions[MAX_ROWS];

  task automatic read_stimulus;
    string path;
    int file, fields, held;

    if (!$value$plusargs("stimulus=%s", path)) begin
      $display("error: no +stimulus=FILE");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open %s", path);
      $finish;
    end
    while (!$feof(file) && rows < MAX_ROWS) begin
      fields = $fscanf(file, "%d %d %b %b\n", held, idle_steps[rows], reset_decisions[rows],
                       signal_decisions[rows]);
      if (fields == 4) begin
        hold[rows] = held != 0;
        rows++;
      end else if (fields > 0) begin
        $display("error: line %0d of %s has %0d fields", rows + 1, path, fields);
        $finish;
      end
    end
    $fclose(file);
  endtask

  // COMPARATOR
  // The ramp position counts steps from the fall of ramp_rst, and a decision
  // is taken only in the low half of a step with cmp_en high. Between ramps
  // cmp holds its last decision, as the latch does, and that stale level is
  // what each count-0 edge captures. A window opening after a pixel reset is
  // the signal ramp.
  int ramp_position = 0;
  bit enabled_before = 1'b0;
  bit pixel_reset_seen = 1'b0;
  bit signal_window = 1'b0;
  int window_steps = 0;
  int rows_started = 0;
  int rows_finished = 0;
  int reset_steps[MAX_ROWS];
  int signal_steps[MAX_ROWS];

  // Positions outside a ramp, which only a wrong sequence reaches, read its
  // nearest end.
  function automatic logic decision_at(input bit signal, input int row, input int position);
    int steps, k;
    steps = signal ? SIGNAL_STEPS : RESET_STEPS;
    k = position < 0 ? 0 : position >= steps ? steps - 1 : position;
    return signal ? signal_decisions[row][SIGNAL_STEPS-1-k] : reset_decisions[row][RESET_STEPS-1-k];
  endfunction

  always @(negedge clk) begin
    logic decision;

    ramp_position = ramp_rst ? 0 : ramp_position + 1;
    if (row_rst) pixel_reset_seen = 1'b1;

    // window edges
    if (cmp_en && !enabled_before) begin
      signal_window = pixel_reset_seen;
      pixel_reset_seen = 1'b0;
      window_steps = 0;
      if (!signal_window) rows_started++;
    end
    if (!cmp_en && enabled_before && rows_started > 0) begin
      if (signal_window) begin
        signal_steps[rows_started-1] = window_steps;
        rows_finished = rows_started;
      end else reset_steps[rows_started-1] = window_steps;
    end
    enabled_before = cmp_en;

    if (cmp_en && rows_started > 0 && rows_started <= rows) begin
      window_steps++;
      decision = decision_at(signal_window, rows_started - 1, ramp_position - 1);
      #(SETTLING) cmp = decision;
    end
  end

  // RESULTS
  // A valid pulse belongs to the row whose signal ramp ended last.
  int valid_pulses[MAX_ROWS];
  logic [7:0] row_code[MAX_ROWS];
  logic row_over[MAX_ROWS];

  always @(posedge clk) begin
    #1;
    if (valid && rows_finished > 0) begin
      valid_pulses[rows_finished-1]++;
      row_code[rows_finished-1] = code;
      row_over[rows_finished-1] = over;
    end
  end

  // Waits for a count of rows to pass, or reports a stall and ends.
  task automatic wait_rows(input int target, input bit finished);
    int steps = 0;
    int passed = finished ? rows_finished : rows_started;
    while (passed < target) begin
      @(posedge clk);
      steps++;
      if ((finished ? rows_finished : rows_started) != passed) begin
        passed = finished ? rows_finished : rows_started;
        steps = 0;
      end
      if (steps > ROW_LIMIT) begin
        $display("stalled at row %0d", target - 1);
        $finish;
      end
    end
  endtask

  // ROWS
  initial begin
    int first, last;

    read_stimulus;
    for (int i = 0; i < rows; i++) begin
      valid_pulses[i] = 0;
      reset_steps[i] = 0;
      signal_steps[i] = 0;
      row_code[i] = 8'd0;
      row_over[i] = 1'b0;
    end

    repeat (2) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // Each group of rows runs with start held until its last row has begun.
    first = 0;
    while (first < rows) begin
      last = first;
      while (hold[last] && last + 1 < rows) last++;

      repeat (idle_steps[first]) @(posedge clk);
      @(negedge clk);
      start = 1'b1;
      wait_rows(last + 1, 1'b0);
      @(negedge clk);
      start = 1'b0;
      wait_rows(last + 1, 1'b1);
      repeat (RESULT_STEPS) @(posedge clk);
      first = last + 1;
    end

    for (int i = 0; i < rows; i++)
      $display("row %0d code %0d over %0d valid %0d reset_steps %0d signal_steps %0d", i, row_code[i],
               row_over[i], valid_pulses[i], reset_steps[i], signal_steps[i]);
    $display("rows %0d", rows);
    $finish;
  end

endmodule
