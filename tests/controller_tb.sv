// Self-checking Icarus testbench for the column controller.
`timescale 1ns / 1ps

module controller_tb;

  parameter int PRE_STEPS = 32;

  localparam real PERIOD = 400.0;
  localparam int NONE = -1;  // no crossing in the ramp
  localparam int REPORT_LIMIT = 5;  // mismatch lines printed per case

  // ROW LAYOUT
  localparam int SETTLE_START = 0;
  localparam int PRE_START = SETTLE_START + 8;
  localparam int HOLD_START = PRE_START + PRE_STEPS;
  localparam int RESET_START = HOLD_START + 2;
  localparam int GAP_START = RESET_START + 32;
  localparam int SIGNAL_START = GAP_START + 8;
  localparam int ROW_STEPS = SIGNAL_START + 288;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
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
  string case_name = "";
  int case_errors = 0;
  int mismatches = 0;
  int unknown_outputs = 0;
  logic [7:0] held_code = 8'd0;
  logic held_over = 1'b0;
  logic valid_expected = 1'b0;
  logic watch_unknown = 1'b0;

  // A row's result is due one step after its last decision is captured. A
  // decision that changes at the sampling edge may be taken on either side of
  // it, so a row can allow more than one result.
  int update_in = 0;  // step checks until the result is due
  int allowed = 0;
  logic [7:0] allowed_code[4];
  logic allowed_over[4];

  // late decisions: cmp changes this far from the edge that ends the crossing step
  bit late = 1'b0;
  real late_offset = 0.0;

  task automatic fail(input string what);
    case_errors++;
    mismatches++;
    if (case_errors <= REPORT_LIMIT) $display("  %s: %s at %0d ns", case_name, what, $time);
  endtask

  task automatic check(input string what, input logic [7:0] actual, input logic [7:0] expected);
    if (actual !== expected) fail($sformatf("%s is %b, expected %b", what, actual, expected));
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_errors = 0;
  endtask

  task automatic end_case;
    $display("case %s: %0d mismatches", case_name, case_errors);
  endtask

  // UNKNOWN OUTPUTS
  // Checked at both edges of every clock after the first rising edge that
  // sees rst_n low. The reduction XOR is x when any bit is x or z. Icarus 13
  // returns 1 from $isunknown on a concatenation of known bits, so it is not
  // used here.
  always @(clk) begin
    #1;
    if (watch_unknown && (^{row_sel, row_rst, clamp, ramp_rst, cmp_en, code, valid, over}) === 1'bx) begin
      unknown_outputs++;
      case_errors++;
      if (case_errors <= REPORT_LIMIT)
        $display("  %s: unknown output %b at %0d ns", case_name,
                 {row_sel, row_rst, clamp, ramp_rst, cmp_en, code, valid, over}, $time);
    end
    if (clk && !rst_n) watch_unknown = 1'b1;
  end

  // EXPECTED LEVELS
  // Returns row_sel, row_rst, clamp, ramp_rst, cmp_en for one step of a row.
  function automatic logic [4:0] row_levels(input int r);
    if (r < PRE_START) return 5'b10110;
    if (r < HOLD_START) return 5'b10100;
    if (r == HOLD_START) return 5'b10000;
    if (r < RESET_START) return 5'b10010;
    if (r < GAP_START) return 5'b10001;
    if (r == GAP_START + 1 || r == GAP_START + 2) return 5'b11010;
    if (r < SIGNAL_START) return 5'b10010;
    return 5'b10001;
  endfunction

  localparam logic [4:0] IDLE_LEVELS = 5'b00110;

  function automatic logic [4:0] levels_now;
    return {row_sel, row_rst, clamp, ramp_rst, cmp_en};
  endfunction

  // Comparator output set in the low half of step k of a ramp.
  function automatic logic decision(input int k, input int crossing, input bit single);
    if (crossing == NONE) return 1'b0;
    if (single) return k == crossing;
    return k >= crossing;
  endfunction

  // Expected result of a row from its two counts.
  task automatic allow(input int reset_count, input int signal_count, input bit reset_found);
    int difference;
    difference = signal_count - reset_count;
    if (difference < 0) difference = 0;
    if (difference > 255) difference = 255;
    allowed_code[allowed] = 8'(difference);
    allowed_over[allowed] = !reset_found || reset_count == 0 || signal_count == 288;
    allowed++;
  endtask

  // Takes the allowed result that the outputs show, or the first one.
  task automatic take_result;
    held_code = allowed_code[0];
    held_over = allowed_over[0];
    for (int i = 1; i < allowed; i++)
      if (code === allowed_code[i] && over === allowed_over[i]) begin
        held_code = allowed_code[i];
        held_over = allowed_over[i];
      end
    valid_expected = 1'b1;
  endtask

  // Checks that are the same in every step.
  task automatic check_step(input string where, input logic [4:0] levels);
    if (update_in > 0) begin
      update_in--;
      if (update_in == 0) take_result;
    end
    check($sformatf("levels at %s", where), 8'(levels_now()), 8'(levels));
    check($sformatf("code at %s", where), code, held_code);
    check($sformatf("over at %s", where), 8'(over), 8'(held_over));
    check($sformatf("valid at %s", where), 8'(valid), 8'(valid_expected));
    valid_expected = 1'b0;
  endtask

  // ROW
  // Called at the edge that starts the row, and returns at the edge that
  // takes the last signal decision. The comparator output changes at falling
  // edges, as the latch does, and keeps the stale level outside the ramps,
  // which is what the controller sees on the count-0 edges. With late set,
  // the first decision of 1 in each ramp arrives late_offset from the edge
  // that ends its step instead.
  task automatic row(input int reset_crossing, input int signal_crossing, input logic stale,
                     input bit single, input logic next_start);
    int reset_count, signal_count;
    logic [4:0] previous;

    reset_count = reset_crossing == NONE ? 31 : reset_crossing;
    signal_count = signal_crossing == NONE ? 288 : signal_crossing;

    previous = IDLE_LEVELS;
    for (int r = 0; r < ROW_STEPS; r++) begin
      #1;
      check_step($sformatf("row step %0d", r), row_levels(r));

      // count-0 edges
      if (r == RESET_START || r == SIGNAL_START) begin
        if (!(previous[1] && !ramp_rst && !previous[0] && cmp_en))
          fail($sformatf("ramp_rst and cmp_en do not switch together at row step %0d", r));
      end
      previous = levels_now();

      @(negedge clk);
      if (r == 0) start = next_start;
      if (late && (r == RESET_START + reset_crossing || r == SIGNAL_START + signal_crossing))
        fork
          #(PERIOD / 2 + late_offset) cmp = 1'b1;
        join_none
      else if (r >= RESET_START && r < GAP_START)
        cmp = decision(r - RESET_START, reset_crossing, single);
      else if (r >= SIGNAL_START) cmp = decision(r - SIGNAL_START, signal_crossing, single);
      else cmp = stale;
      @(posedge clk);
    end

    // The previous row's result is taken by now.
    allowed = 0;
    if (!late || late_offset < 0) allow(reset_count, signal_count, reset_crossing != NONE);
    if (late && late_offset >= 0) allow(reset_count + 1, signal_count + 1, 1'b1);
    if (late && late_offset == 0) begin
      allow(reset_count, signal_count + 1, 1'b1);
      allow(reset_count + 1, signal_count, 1'b1);
      allow(reset_count, signal_count, 1'b1);
    end
    update_in = 2;
  endtask

  // IDLE
  task automatic idle(input int steps);
    for (int s = 0; s < steps; s++) begin
      #1;
      check_step($sformatf("idle step %0d", s), IDLE_LEVELS);
      @(posedge clk);
    end
  endtask

  // Raises start in the low half of an idle step. It passes two flops, so
  // the row starts on the third edge.
  task automatic begin_row;
    @(negedge clk);
    start = 1'b1;
    @(posedge clk);
    idle(2);
  endtask

  // Runs one row from idle and returns to idle.
  task automatic single_row(input string name, input int reset_crossing, input int signal_crossing,
                            input logic stale, input bit single);
    begin_case(name);
    begin_row;
    row(reset_crossing, signal_crossing, stale, single, 1'b0);
    idle(3);
    end_case;
  endtask

  // One row with both decisions late by late_offset.
  task automatic late_row(input string name, input int reset_crossing, input int signal_crossing,
                          input real offset);
    late = 1'b1;
    late_offset = offset;
    single_row(name, reset_crossing, signal_crossing, 1'b0, 1'b0);
    late = 1'b0;
  endtask

  // Raises start offset from a rising edge, with no relation to the clock.
  // The row must start on the second edge after the first that sees start
  // high. At the edge itself either edge may be the first.
  task automatic start_near_edge(input string name, input real offset);
    realtime edge_time;
    int edges_seen;

    begin_case(name);
    @(posedge clk);
    edge_time = $realtime + PERIOD;
    #(PERIOD + offset);
    start = 1'b1;
    if ($realtime < edge_time + 0.5) #(edge_time + 0.5 - $realtime);

    edges_seen = 0;
    while (!row_sel && edges_seen < 4) begin
      @(posedge clk);
      #1;
      edges_seen++;
    end
    if (offset < 0 ? edges_seen != 2 : offset > 0 ? edges_seen != 3 : edges_seen < 2 || edges_seen > 3)
      fail($sformatf("the row started %0d edges after start rose", edges_seen));

    row(16, 116, 1'b0, 1'b0, 1'b0);
    idle(3);
    end_case;
  endtask

  // CASES
  initial begin
    // Inputs are unknown while rst_n is low. The release takes two edges and
    // start two more, so a start raised with it is taken on the fifth.
    begin_case("reset_release");
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    start = 1'b1;
    cmp = 1'b0;
    @(posedge clk);
    idle(4);
    row(16, 116, 1'b0, 1'b0, 1'b0);
    idle(3);
    end_case;

    single_row("known_difference", 16, 116, 1'b0, 1'b0);
    single_row("equal_samples", 16, 16, 1'b0, 1'b0);
    single_row("signal_no_crossing", 16, NONE, 1'b0, 1'b0);
    single_row("reset_no_crossing", NONE, 200, 1'b0, 1'b0);
    single_row("negative_difference", 20, 5, 1'b0, 1'b0);
    single_row("stale_decision_ignored", 3, 110, 1'b1, 1'b0);
    single_row("first_counts", 0, 37, 1'b0, 1'b0);
    single_row("first_count_after_stale_one", 0, 37, 1'b1, 1'b0);
    single_row("stale_one_no_reset_crossing", NONE, 200, 1'b1, 1'b0);
    single_row("last_counts", 31, 287, 1'b1, 1'b0);
    single_row("last_signal_count_only", 5, 287, 1'b0, 1'b0);
    single_row("single_step_decisions", 12, 140, 1'b0, 1'b1);

    // Decisions that arrive at the sampling edge.
    late_row("late_before_edge", 5, 120, -0.001);
    late_row("late_at_edge", 5, 120, 0.0);
    late_row("late_after_edge", 5, 120, 0.001);
    late_row("late_first_count_at_edge", 0, 120, 0.0);
    late_row("late_first_count_after_edge", 0, 120, 0.001);

    // start with no relation to the clock
    start_near_edge("start_before_edge", -0.001);
    start_near_edge("start_at_edge", 0.0);
    start_near_edge("start_after_edge", 0.001);

    // Rows follow at once while start is held.
    begin_case("back_to_back");
    begin_row;
    row(10, 265, 1'b0, 1'b0, 1'b1);
    row(10, 264, 1'b1, 1'b0, 1'b1);
    row(25, 26, 1'b1, 1'b0, 1'b0);
    idle(20);
    end_case;

    // Asynchronous reset in the middle of a signal ramp.
    begin_case("reset_mid_row");
    begin_row;
    for (int r = 0; r < SIGNAL_START + 100; r++) begin
      @(negedge clk);
      cmp = r >= RESET_START + 7;
      if (r == 0) start = 1'b0;
    end
    #37;
    rst_n = 1'b0;
    #1;
    check("levels at reset", 8'(levels_now()), 8'(IDLE_LEVELS));
    check("code at reset", code, 8'd0);
    check("over at reset", 8'(over), 8'd0);
    check("valid at reset", 8'(valid), 8'd0);
    held_code = 8'd0;
    held_over = 1'b0;
    update_in = 0;
    @(posedge clk);
    idle(2);
    @(negedge clk);
    rst_n = 1'b1;
    cmp = 1'b0;
    @(posedge clk);
    idle(4);
    begin_row;
    row(16, 116, 1'b1, 1'b0, 1'b0);
    idle(3);
    end_case;

    $display("mismatches = %0d", mismatches);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
