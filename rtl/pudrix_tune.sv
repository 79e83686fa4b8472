`timescale 1ns/1ps
`default_nettype none

module pudrix_tune #(
    parameter int WAIT_SLOTS = 4,
    parameter int SETTLE_SLOTS = 1
) (
    input  wire        clk,
    input  wire        rstn,
    input  wire        auto,
    input  wire        pd,
    input  wire  [2:0] trim,
    input  wire        vdd_low,
    input  wire        decision,
    input  wire        flag,
    input  wire        lost,
    output logic [5:0] code,
    output logic       preset,
    output logic       window_p,
    output logic       window_n,
    output logic       strobe,
    output logic       swap,
    output logic       level,
    output logic       select,
    output logic       lock
);

  localparam int DONE = WAIT_SLOTS + 1;
  localparam int WAIT_BITS = $clog2(DONE + 1);
  localparam int SELECT_BITS = WAIT_SLOTS > 2 ? $clog2(WAIT_SLOTS) : 1;
  localparam logic [2:0] WINDOW_P = 3'd2;
  localparam logic [2:0] WINDOW_N = 3'd3;
  localparam logic [2:0] STROBE = 3'd5;
  localparam logic [2:0] SAMPLE = 3'd6;
  localparam logic [2:0] LAST = 3'd7;
  localparam logic [2:0] TOP_STEP = 3'd3;

  // one bit changes on every mode transition, so the code output's mux select does not glitch
  typedef enum logic [1:0] {START = 2'b00, SEARCH = 2'b01, TRACK = 2'b11, LOCKED = 2'b10} mode_t;
  typedef enum logic [1:0] {FIRST, SPEEDING, SLOWING} trend_t;

  logic [1:0] release_count;
  logic reset, run, active, boundary, waited, begin_search;
  logic [2:0] period, period_next;
  logic [WAIT_BITS-1:0] wait_count;
  logic [SELECT_BITS-1:0] select_count;
  mode_t mode;
  trend_t trend;
  logic [2:0] index, index_next;
  logic [5:0] count, count_next;
  logic last_up, down_vote, up_vote, void_group, active_next;
  logic signed [2:0] tally;
  logic signed [3:0] tally_next;
  logic above, up, far_preset, fine, held, dropped, sample, counted, change, group_end, void_next, lock_next;
  logic [6:0] moved;
  logic [5:0] step, tracked;

  // reset release
  wire reset_pin = !rstn || vdd_low;

  always_ff @(posedge clk or posedge reset_pin)
    if (reset_pin) release_count <= 2'b00;
    else release_count <= {release_count[0], 1'b1};

  assign reset = !release_count[1];

  // AUTO and PD are asynchronous, so one flop takes them before any state sees them. It leaves
  // reset with the pins, so the first slot after the reset is already known to run or hold.
  always_ff @(posedge clk or posedge reset_pin)
    if (reset_pin) run <= 1'b0;
    else run <= auto && !pd;

  // slot timing
  assign boundary = period == LAST;
  assign period_next = period + 3'd1;
  assign waited = wait_count >= DONE - 1;
  assign begin_search = boundary && run && waited && mode == START;

  always_comb
    if (boundary) active_next = run && waited && mode != START;
    else active_next = active && run;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      period <= 3'd0;
      active <= 1'b0;
      preset <= 1'b1;
      window_p <= 1'b0;
      window_n <= 1'b0;
      strobe <= 1'b0;
    end else begin
      period <= period_next;
      active <= active_next;
      preset <= !active_next || period_next < WINDOW_P;
      window_p <= active_next && period_next == WINDOW_P;
      window_n <= active_next && period_next == WINDOW_N;
      strobe <= active_next && period_next == STROBE;
    end

  // polarity and preset select
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      swap <= 1'b0;
      level <= 1'b1;
    end else if (boundary && active) begin
      swap <= !swap;
      if (swap) level <= !level;
    end

  // waits
  always_ff @(posedge clk or posedge reset)
    if (reset) wait_count <= WAIT_BITS'(DONE - WAIT_SLOTS);
    else if (!run) wait_count <= '0;
    else if (change) wait_count <= WAIT_BITS'(DONE - SETTLE_SLOTS - 1);
    else if (begin_search) wait_count <= WAIT_BITS'(DONE - SETTLE_SLOTS);
    else if (boundary && wait_count != DONE) wait_count <= wait_count + 1'b1;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      select_count <= '0;
      select <= 1'b0;
    end else if (boundary && !select) begin
      select_count <= select_count + 1'b1;
      select <= select_count == SELECT_BITS'(WAIT_SLOTS - 1);
    end

  // decision
  assign above = decision ^ swap;
  assign up = !above;
  assign dropped = flag || lost;
  assign sample = active && period == SAMPLE;
  assign counted = sample && !dropped;

  // search and tracking steps
  // Once the step is one, a decision taken at the preset beyond its own direction (up at the
  // upper, down at the lower) only says that the code is not far out, so it holds the code. Two
  // such decisions in turn that disagree find the code inside the votes' dead band, and that
  // reversal raises LOCK. Stepping on them instead lets a reversal lock a step and a half out,
  // and the walk can fall into step with the level and never see the near preset.
  assign far_preset = above != level;
  assign fine = trend == SLOWING && index == 3'd0;

  always_comb begin
    index_next = index;
    if (mode == TRACK && trend != FIRST) begin
      if (up == last_up) begin
        if (trend == SPEEDING && index != TOP_STEP) index_next = index + 3'd1;
      end else if (index != 3'd0) begin
        index_next = index - 3'd1;
      end
    end
  end

  assign step = 6'd1 << index_next;
  assign moved = up ? {1'b0, count} + {1'b0, step} : {1'b0, count} - {1'b0, step};
  assign tracked = !moved[6] ? moved[5:0] : up ? 6'd63 : 6'd0;

  // group votes
  assign group_end = !level && swap;
  assign void_next = (level && !swap) ? dropped : void_group || dropped;

  always_comb begin
    tally_next = 4'(tally);
    if (down_vote && !(up_vote && up)) tally_next = tally_next - 4'sd1;
    if (up_vote && up && !down_vote) tally_next = tally_next + 4'sd1;
  end

  always_comb begin
    count_next = count;
    lock_next = 1'b0;
    if (counted)
      case (mode)
        SEARCH:
          begin
            count_next[index] = up;
            if (index != 3'd0) count_next[index - 3'd1] = 1'b1;
          end
        TRACK:
          begin
            if (!(fine && far_preset)) count_next = tracked;
            lock_next = fine && far_preset && held && up != last_up;
          end
        LOCKED:
          if (group_end && !void_next) begin
            lock_next = 1'b1;
            if (tally_next == 4'sd4 && count != 6'd63) count_next = count + 6'd1;
            if (tally_next == -4'sd4 && count != 6'd0) count_next = count - 6'd1;
          end
        default: ;
      endcase
  end

  assign change = count_next != count;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      mode <= START;
      trend <= FIRST;
      index <= 3'd5;
      count <= 6'd32;
      last_up <= 1'b0;
      held <= 1'b0;
      lock <= 1'b0;
    end else if (!run) begin
      lock <= 1'b0;
      if (mode == SEARCH || mode == TRACK) begin
        mode <= TRACK;
        trend <= FIRST;
        index <= 3'd0;
      end
    end else begin
      if (begin_search) mode <= SEARCH;
      count <= count_next;
      if (lock_next) lock <= 1'b1;
      if (counted && mode == SEARCH) begin
        if (index == 3'd0) begin
          mode <= TRACK;
          trend <= FIRST;
        end else begin
          index <= index - 3'd1;
        end
      end
      if (counted && mode == TRACK) begin
        index <= index_next;
        last_up <= up;
        held <= fine && far_preset;
        if (trend == FIRST) trend <= SPEEDING;
        else if (up != last_up) trend <= SLOWING;
        if (lock_next) mode <= LOCKED;
      end
    end

  // A hold voids the group it breaks, and the group's first slot clears the void.
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      tally <= 3'sd0;
      down_vote <= 1'b0;
      up_vote <= 1'b0;
      void_group <= 1'b1;
    end else if (!run || mode != LOCKED) begin
      tally <= 3'sd0;
      void_group <= 1'b1;
    end else if (sample) begin
      void_group <= void_next;
      case ({level, swap})
        2'b10: down_vote <= above;
        2'b11: down_vote <= down_vote && above;
        2'b00: up_vote <= up;
        default:
          if (!void_next) begin
            if (tally_next == 4'sd4 || tally_next == -4'sd4) tally <= 3'sd0;
            else tally <= 3'(tally_next);
          end
      endcase
    end

  assign code = mode == START ? {trim, trim} : count;

endmodule

`default_nettype wire
