// Row sequencer and dual-count CDS for the single-slope column.
module controller #(
    parameter int PRE_STEPS = 32  // pre-run length, sets the reset count centre
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,  // 1 when the ramp is above the column
    output logic       row_sel,
    output logic       row_rst,
    output logic       clamp,
    output logic       ramp_rst,
    output logic       cmp_en,
    output logic [7:0] code,
    output logic       valid,
    output logic       over
);

  // PHASES
  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    PRE_RUN,
    HOLD,
    RESET_RAMP,
    GAP,
    SIGNAL_RAMP
  } phase_t;

  localparam int SETTLE_STEPS = 8;
  localparam int HOLD_STEPS = 2;
  localparam int RESET_STEPS = 32;
  localparam int GAP_STEPS = 8;
  localparam int SIGNAL_STEPS = 288;

  if (PRE_STEPS < 1 || PRE_STEPS > 512) begin : g_pre_steps_range
    $error("PRE_STEPS must lie in 1 to 512");
  end

  phase_t phase, next_phase;
  logic [8:0] step, next_step, last_step;
  logic phase_done;

  // RESET RELEASE
  // rst_n asserts at once but is released through two flops, so that no flop
  // sees it rise close to a clock edge.
  logic [1:0] rst_n_sync;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_n_sync <= 2'b00;
    else rst_n_sync <= {rst_n_sync[0], 1'b1};
  end

  assign reset_n = rst_n_sync[1];

  // START SYNCHRONISER
  logic [1:0] start_sync;
  logic start_seen;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) start_sync <= 2'b00;
    else start_sync <= {start_sync[0], start};
  end

  assign start_seen = start_sync[1];

  // SEQUENCE
  always_comb begin
    case (phase)
      SETTLE:      last_step = 9'(SETTLE_STEPS - 1);
      PRE_RUN:     last_step = 9'(PRE_STEPS - 1);
      HOLD:        last_step = 9'(HOLD_STEPS - 1);
      RESET_RAMP:  last_step = 9'(RESET_STEPS - 1);
      GAP:         last_step = 9'(GAP_STEPS - 1);
      SIGNAL_RAMP: last_step = 9'(SIGNAL_STEPS - 1);
      default:     last_step = 9'd0;
    endcase
  end

  assign phase_done = step == last_step;

  always_comb begin
    next_phase = phase;
    next_step  = step + 9'd1;

    if (phase == IDLE || phase_done) next_step = 9'd0;

    if (phase == IDLE) begin
      if (start_seen) next_phase = SETTLE;
    end else if (phase_done) begin
      case (phase)
        SETTLE:      next_phase = PRE_RUN;
        PRE_RUN:     next_phase = HOLD;
        HOLD:        next_phase = RESET_RAMP;
        RESET_RAMP:  next_phase = GAP;
        GAP:         next_phase = SIGNAL_RAMP;
        SIGNAL_RAMP:
          if (start_seen) next_phase = SETTLE;
          else next_phase = IDLE;
        default:     next_phase = IDLE;
      endcase
    end
  end

  // DECISION CAPTURE
  // cmp enters exactly one flop, tagged with the phase and step in which the
  // comparator took it, and every count, found flag and over read that flop,
  // so a decision that changes at the sampling edge is read one way by all of
  // them. The decision captured on a count-0 edge is tagged with the step
  // before the ramp, so it is never counted.
  logic decision;
  phase_t decision_phase;
  logic [8:0] decision_step;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      decision       <= 1'b0;
      decision_phase <= IDLE;
      decision_step  <= 9'd0;
    end else begin
      decision       <= cmp;
      decision_phase <= phase;
      decision_step  <= step;
    end
  end

  // COUNTS
  logic [4:0] reset_count;
  logic [8:0] signal_count, signal_final;
  logic reset_found, signal_found, reset_hit, signal_hit, signal_none, row_done;
  logic signed [9:0] difference;
  logic [7:0] clipped;

  assign reset_hit = decision_phase == RESET_RAMP && decision && !reset_found;
  assign signal_hit = decision_phase == SIGNAL_RAMP && decision && !signal_found;
  assign row_done = decision_phase == SIGNAL_RAMP && decision_step == 9'(SIGNAL_STEPS - 1);

  assign signal_final = signal_hit ? decision_step : signal_count;
  assign signal_none = !signal_found && !signal_hit;

  // CODE
  assign difference = $signed({1'b0, signal_final}) - $signed({5'b0, reset_count});

  assign clipped = difference < 0 ? 8'd0 : difference > 10'sd255 ? 8'd255 : difference[7:0];

  // REGISTERS
  // Output levels are decoded from the next state and registered, so that the
  // row and switch lines never glitch between steps.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase        <= IDLE;
      step         <= 9'd0;
      row_sel      <= 1'b0;
      row_rst      <= 1'b0;
      clamp        <= 1'b1;
      ramp_rst     <= 1'b1;
      cmp_en       <= 1'b0;
      reset_count  <= 5'd0;
      reset_found  <= 1'b0;
      signal_count <= 9'd0;
      signal_found <= 1'b0;
      code         <= 8'd0;
      valid        <= 1'b0;
      over         <= 1'b0;
    end else begin
      phase <= next_phase;
      step  <= next_step;

      row_sel  <= next_phase != IDLE;
      row_rst  <= next_phase == GAP && (next_step == 9'd1 || next_step == 9'd2);
      clamp    <= next_phase == IDLE || next_phase == SETTLE || next_phase == PRE_RUN;
      ramp_rst <= next_phase == IDLE || next_phase == SETTLE || next_phase == GAP
                  || (next_phase == HOLD && next_step == 9'd1);
      cmp_en   <= next_phase == RESET_RAMP || next_phase == SIGNAL_RAMP;

      // Counts default to their saturated values, which stand when no
      // decision in the ramp is 1.
      if (phase == HOLD) begin
        reset_count <= 5'(RESET_STEPS - 1);
        reset_found <= 1'b0;
      end else if (reset_hit) begin
        reset_count <= decision_step[4:0];
        reset_found <= 1'b1;
      end

      if (phase == GAP) begin
        signal_count <= 9'(SIGNAL_STEPS);
        signal_found <= 1'b0;
      end else if (signal_hit) begin
        signal_count <= decision_step;
        signal_found <= 1'b1;
      end

      // A reset count at either end of its range is no measurement, so it
      // raises over like a signal ramp with no crossing.
      valid <= 1'b0;
      if (row_done) begin
        code  <= clipped;
        over  <= !reset_found || reset_count == 5'd0 || signal_none;
        valid <= 1'b1;
      end
    end
  end

endmodule
