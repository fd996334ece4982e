// Icarus test of the controller from power-up through asynchronous resets, counting unknown outputs.
`timescale 1ns / 1ps

module controller_reset_tb;

  parameter int PRE_STEPS = 32;

  localparam real PERIOD = 400.0;
  localparam real SETTLING = 150.0;  // comparator and level shifter, after the falling edge
  localparam int REPORT_LIMIT = 5;  // lines printed per case

  // ROW LAYOUT
  localparam int PRE_START = 8;
  localparam int HOLD_START = PRE_START + PRE_STEPS;
  localparam int RESET_START = HOLD_START + 2;
  localparam int GAP_START = RESET_START + 32;
  localparam int SIGNAL_START = GAP_START + 8;
  localparam int ROW_STEPS = SIGNAL_START + 288;

  localparam int RESET_CROSSING = 16;
  localparam int SIGNAL_CROSSING = 116;
  localparam logic [7:0] ROW_CODE = 8'd100;

  // Inputs and rst_n are unknown from power-up until the first case drives them.
  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic start = 1'bx;
  logic cmp = 1'bx;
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

  // BOOKKEEPING
  string case_name = "power_up";
  int case_unknown = 0;
  int case_errors = 0;
  int unknown_outputs = 0;
  int reset_errors = 0;
  int edges_checked = 0;
  bit watching = 1'b0;

  task automatic begin_case(input string name);
    case_name = name;
    case_unknown = 0;
    case_errors = 0;
  endtask

  task automatic end_case;
    $display("case %s: %0d unknown, %0d errors", case_name, case_unknown, case_errors);
  endtask

  task automatic fail(input string what);
    reset_errors++;
    case_errors++;
    if (case_errors + case_unknown <= REPORT_LIMIT) $display("  %s: %s at %0t", case_name, what, $time);
  endtask

  // UNKNOWN OUTPUTS
  // Each port is checked on its own, 1 ns after both edges of every clock
  // from the first assertion of rst_n on. The reduction XOR is x when any bit
  // is x or z.
  task automatic check_unknown;
    logic [7:0] unknown;
    string names[8];

    names = '{"row_sel", "row_rst", "clamp", "ramp_rst", "cmp_en", "code", "valid", "over"};
    unknown = {(^row_sel) === 1'bx, (^row_rst) === 1'bx, (^clamp) === 1'bx, (^ramp_rst) === 1'bx,
               (^cmp_en) === 1'bx, (^code) === 1'bx, (^valid) === 1'bx, (^over) === 1'bx};
    for (int i = 0; i < 8; i++)
      if (unknown[7-i]) begin
        unknown_outputs++;
        case_unknown++;
        if (case_errors + case_unknown <= REPORT_LIMIT)
          $display("  %s: %s unknown at %0t", case_name, names[i], $time);
      end
  endtask

  function automatic logic [14:0] outputs_now;
    return {row_sel, row_rst, clamp, ramp_rst, cmp_en, code, valid, over};
  endfunction

  // Outputs held at their reset levels while rst_n is low.
  task automatic check_idle(input string where);
    if (outputs_now() !== {5'b00110, 8'd0, 2'b00})
      fail($sformatf("outputs %b %s, not at their reset levels", outputs_now(), where));
  endtask

  always @(negedge rst_n) watching = 1'b1;

  always @(clk) begin
    #1;
    if (watching) begin
      edges_checked++;
      check_unknown;
      if (rst_n === 1'b0) check_idle("with rst_n low");
    end
  end

  // COMPARATOR
  // Decides while cmp_en is high, from the steps since ramp_rst fell, and
  // holds its last decision otherwise. A window that opens after a pixel
  // reset is the signal ramp. Until its first ramp the latch is unknown.
  int ramp_position = 0;
  bit enabled_before = 1'b0;
  bit pixel_reset_seen = 1'b0;
  bit signal_window = 1'b0;

  always @(negedge clk) begin
    logic decision;

    ramp_position = ramp_rst ? 0 : ramp_position + 1;
    if (row_rst) pixel_reset_seen = 1'b1;
    if (cmp_en && !enabled_before) begin
      signal_window = pixel_reset_seen;
      pixel_reset_seen = 1'b0;
    end
    enabled_before = cmp_en;
    if (cmp_en) begin
      decision = ramp_position - 1 >= (signal_window ? SIGNAL_CROSSING : RESET_CROSSING);
      #(SETTLING) cmp = decision;
    end
  end

  always @(negedge rst_n) begin
    pixel_reset_seen = 1'b0;
    enabled_before = 1'b0;
  end

  // RESULTS
  int valid_pulses = 0;
  logic [7:0] result_code;
  logic result_over;

  always @(posedge clk) begin
    #1;
    if (valid === 1'b1) begin
      valid_pulses++;
      result_code = code;
      result_over = over;
    end
  end

  // ROWS
  // Waits for row_sel to rise within a number of rising edges, and drops start
  // once the row has begun.
  task automatic await_row(input int edges, input bit keep_start);
    int seen = 0;
    while (row_sel !== 1'b1 && seen <= edges) begin
      @(posedge clk);
      #1;
      seen++;
    end
    if (row_sel !== 1'b1) fail($sformatf("no row within %0d edges", edges));
    else if (seen != edges) fail($sformatf("the row started on edge %0d, not %0d", seen, edges));
    if (!keep_start) begin
      @(negedge clk);
      start = 1'b0;
    end
  endtask

  // Runs the rest of a row that has just begun and checks its one result.
  task automatic finish_row;
    valid_pulses = 0;
    repeat (ROW_STEPS + 3) @(posedge clk);
    #2;
    if (valid_pulses != 1) fail($sformatf("%0d valid pulses in the row", valid_pulses));
    else if (result_code !== ROW_CODE || result_over !== 1'b0)
      fail($sformatf("code %0d over %b, expected %0d over 0", result_code, result_over, ROW_CODE));
  endtask

  // Raises start in the low half of an idle step, so the row starts on the
  // third edge.
  task automatic full_row;
    @(negedge clk);
    start = 1'b1;
    await_row(3, 1'b0);
    finish_row;
  endtask

  // Asserts rst_n offset after a rising edge, and checks the outputs at once.
  task automatic assert_reset(input real offset);
    @(posedge clk);
    #(offset);
    rst_n = 1'b0;
    #1;
    check_idle("1 ns after rst_n fell");
  endtask

  // Releases rst_n offset from a rising edge after two edges with it low.
  task automatic release_reset(input real offset);
    repeat (2) @(posedge clk);
    #(PERIOD + offset);
    rst_n = 1'b1;
  endtask

  // Resets the controller in step `step` of a row, then runs a whole row.
  task automatic reset_in_row(input string name, input int step);
    begin_case(name);
    @(negedge clk);
    start = 1'b1;
    await_row(3, 1'b0);
    repeat (step) @(posedge clk);
    assert_reset(37.0);
    release_reset(-150.0);
    repeat (3) @(posedge clk);
    full_row;
    end_case;
  endtask

  // Releases rst_n in the middle of a signal ramp offset from a rising edge.
  // The release passes two flops, so the edge itself may count either way.
  task automatic release_near_edge(input string name, input real offset);
    begin_case(name);
    @(negedge clk);
    start = 1'b1;
    await_row(3, 1'b0);
    repeat (SIGNAL_START + 40) @(posedge clk);
    assert_reset(120.0);
    release_reset(offset);
    repeat (4) @(posedge clk);
    full_row;
    end_case;
  endtask

  // CASES
  initial begin
    // Power-up: rst_n falls before the first clock edge, with start and cmp
    // still unknown. start rises with the release, so the row starts on the
    // fifth edge after it.
    begin_case("power_up");
    #130;
    rst_n = 1'b0;
    #1;
    check_idle("1 ns after rst_n fell");
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    start = 1'b1;
    await_row(5, 1'b0);
    finish_row;
    end_case;

    reset_in_row("reset_in_settle", 4);
    reset_in_row("reset_in_pre_run", PRE_START + 10);
    reset_in_row("reset_in_hold", HOLD_START + 1);
    reset_in_row("reset_in_reset_ramp", RESET_START + 20);
    reset_in_row("reset_in_gap", GAP_START + 1);
    reset_in_row("reset_in_signal_ramp", SIGNAL_START + 150);

    // rst_n falls while valid is high.
    begin_case("reset_at_result");
    @(negedge clk);
    start = 1'b1;
    await_row(3, 1'b0);
    repeat (ROW_STEPS + 1) @(posedge clk);
    #1;
    if (valid !== 1'b1) fail("valid is not high at the end of the row");
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    check_idle("1 ns after rst_n fell");
    release_reset(-150.0);
    repeat (3) @(posedge clk);
    full_row;
    end_case;

    // A pulse on rst_n that no clock edge sees must still reset everything.
    begin_case("short_pulse");
    @(negedge clk);
    start = 1'b1;
    await_row(3, 1'b0);
    repeat (SIGNAL_START + 60) @(posedge clk);
    #100;
    rst_n = 1'b0;
    #1;
    check_idle("1 ns after rst_n fell");
    #49;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check_idle("after the pulse");
    full_row;
    end_case;

    release_near_edge("release_before_edge", -0.001);
    release_near_edge("release_at_edge", 0.0);
    release_near_edge("release_after_edge", 0.001);

    // Rows follow each other with start held, and a reset in the second row
    // leaves start high, so a row starts again on the fifth edge after the
    // release.
    begin_case("reset_back_to_back");
    @(negedge clk);
    start = 1'b1;
    await_row(3, 1'b1);
    finish_row;
    repeat (RESET_START + 5) @(posedge clk);
    assert_reset(300.0);
    repeat (2) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    await_row(5, 1'b0);
    finish_row;
    end_case;

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_errors = %0d", reset_errors);
    $display("edges_checked = %0d", edges_checked);
    $finish;
  end

endmodule
