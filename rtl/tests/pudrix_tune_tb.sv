`timescale 1ns/1ps

module pudrix_tune_tb;

  localparam real HALF = 25.0;
  localparam real SLOT = 400.0;
  localparam real LOCK_LIMIT = 20000.0;
  localparam real RATIO = 1.00481;
  localparam real PRESET_STEPS = 0.6;
  localparam real CHARGE = 0.215;
  localparam real WINDOW = 100.0;
  localparam real TIMER = 100.0;
  localparam real LAG = 2000.0;
  localparam real LAG_FACTOR = 0.9;
  localparam real LOCK_NOISE = 0.2;
  localparam real LOCK_OFFSET = 0.3;
  localparam real HOLD_NOISE = 0.05;

  logic clk = 1'b0;
  logic rstn = 1'b1, auto = 1'b1, pd = 1'b0, vdd_low = 1'b0;
  logic decision = 1'b0, flag = 1'b0, lost = 1'b0;
  logic [2:0] trim = 3'd0;
  wire [5:0] code;
  wire preset, window_p, window_n, strobe, swap, level, select, lock;

  pudrix_tune dut (.*);

  wire [13:0] outputs = {lock, select, level, swap, strobe, window_n, window_p, preset, code};

  // clock, with a pause taken on its next half period
  real pause = 0.0;
  real last_edge = 0.0;

  always begin
    #HALF;
    if (pause > 0.0) #(pause);
    pause = 0.0;
    clk = !clk;
  end

  always @(clk) last_edge = $realtime;

  // analog side: master, presets and comparator
  integer seed = 1;
  real target = 32.0;
  real offset = 0.0;
  real noise = 0.0;
  real lag_until = 0.0;
  real window_start = 0.0;
  real integration = WINDOW;
  int force_wrong = 0;
  int flag_every = 0;
  int strobes = 0;

  function automatic real transconductance(input real at_code);
    return 0.85 * $pow(RATIO, at_code);
  endfunction

  function automatic real gauss();
    real sum = 0.0;
    repeat (4) sum += ($random(seed) & 32'hffff) / 65536.0 - 0.5;
    return sum * $sqrt(3.0);
  endfunction

  always @(posedge window_p) window_start = $realtime;
  always @(negedge window_n) integration = $realtime - window_start;

  always @(posedge strobe) begin
    real scale, charge, reference, step, difference;
    scale = CHARGE / transconductance(target);
    step = CHARGE * (RATIO - 1.0);
    charge = scale * transconductance(code) * integration / WINDOW;
    if ($realtime < lag_until) charge *= LAG_FACTOR;
    reference = scale * transconductance(target + (level ? PRESET_STEPS : -PRESET_STEPS));
    difference = swap ? reference - charge : charge - reference;
    decision = difference + (offset + noise * gauss()) * step > 0.0;
    if (force_wrong > 0) begin
      decision = !decision;
      force_wrong--;
    end
    strobes++;
    flag = flag_every > 0 && strobes % flag_every == 0;
    if (flag) decision = !decision;
  end

  // The clock-loss detector runs out after TIMER without an edge and holds its flag until a
  // clock edge finds the preset phase on.
  always begin
    #10.0;
    if ($realtime - last_edge > TIMER) lost = 1'b1;
  end

  always @(posedge clk) if (preset) lost <= 1'b0;

  int code_changes = 0;
  int flagged_changes = 0;
  always @(code) begin
    code_changes++;
    if (flag) flagged_changes++;
  end

  // reporting
  task automatic report(input string name, input bit passed, input string detail);
    $display("%s %s: %s", passed ? "PASS" : "FAIL", name, detail);
  endtask

  function automatic bit near(input real allowed);
    return code >= target - allowed && code <= target + allowed;
  endfunction

  function automatic bit parked();
    return preset && !window_p && !window_n && !strobe;
  endfunction

  // runs
  real start = 0.0;

  task automatic set_model(input real at_target, input real at_offset, input real with_noise);
    target = at_target;
    offset = at_offset;
    noise = with_noise;
    force_wrong = 0;
    flag_every = 0;
    lag_until = 0.0;
  endtask

  task automatic restart(input logic [2:0] trim_pins, input logic auto_pin = 1'b1);
    @(negedge clk);
    rstn = 1'b0;
    auto = auto_pin;
    pd = 1'b0;
    vdd_low = 1'b0;
    trim = trim_pins;
    repeat (4) @(negedge clk);
    rstn = 1'b1;
    start = $realtime;
  endtask

  task automatic wait_lock(input real limit, output real locked_at);
    while (!lock && $realtime - start < limit) @(negedge clk);
    locked_at = lock ? $realtime - start : -1.0;
  endtask

  task automatic wait_until(input real since, input real span);
    while ($realtime - since < span) @(negedge clk);
  endtask

  task automatic first_window(input real limit, output real seen_at);
    real since = $realtime;
    seen_at = -1.0;
    while ($realtime - since < limit && seen_at < 0.0) begin
      @(posedge window_p or negedge clk);
      if (window_p) seen_at = $realtime - since;
    end
  endtask

  task automatic lock_case(input string name, input real limit);
    real locked_at;
    int locked_code;
    wait_lock(limit, locked_at);
    locked_code = code;
    if (locked_at < 0.0) begin
      report(name, 0, $sformatf("no lock within %.1f us, code %0d for target %.2f", limit / 1e3, code, target));
      return;
    end
    if (!near(1.0)) begin
      report(name, 0, $sformatf("locked at %.2f us with code %0d for target %.2f", locked_at / 1e3, code, target));
      return;
    end
    wait_until(start, limit);
    report(name, lock && near(1.0), $sformatf("locked at %.2f us with code %0d, code %0d at %.1f us, target %.2f",
                                             locked_at / 1e3, locked_code, code, limit / 1e3, target));
  endtask

  // cases
  task automatic unknown_state_cleared;
    bit unknown_before, clean_reset;
    set_model(17.0, 0.1, LOCK_NOISE);
    repeat (10) @(negedge clk);
    unknown_before = $isunknown(outputs);
    vdd_low = 1'b1;
    #1.0;
    clean_reset = !$isunknown(outputs) && code == 6'd0 && parked() && !select && !lock;
    repeat (4) @(negedge clk);
    vdd_low = 1'b0;
    start = $realtime;
    if (!unknown_before) begin
      report("unknown_state_cleared_by_vdd_low", 0, "the outputs were known before vdd_low rose, so nothing was cleared");
      return;
    end
    if (!clean_reset) begin
      report("unknown_state_cleared_by_vdd_low", 0, $sformatf("outputs %b with vdd_low high", outputs));
      return;
    end
    lock_case("unknown_state_cleared_by_vdd_low", LOCK_LIMIT);
  endtask

  task automatic every_code;
    for (int target_code = 0; target_code < 64; target_code++) begin
      set_model(target_code, LOCK_OFFSET * gauss(), LOCK_NOISE);
      restart(3'(target_code));
      lock_case($sformatf("lock_code_%02d", target_code), LOCK_LIMIT);
    end
  endtask

  task automatic wrong_first_decision(input string name, input real at_target);
    set_model(at_target, 0.0, LOCK_NOISE);
    force_wrong = 1;
    restart(3'd4);
    lock_case(name, LOCK_LIMIT);
  endtask

  task automatic flagged_slots;
    set_model(44.0, 0.2, LOCK_NOISE);
    flag_every = 5;
    restart(3'd4);
    flagged_changes = 0;
    lock_case("flagged_slots_dropped", LOCK_LIMIT);
    flag_every = 0;
    report("flagged_slots_leave_the_code", flagged_changes == 0,
           $sformatf("%0d code changes by slots whose flag was high", flagged_changes));
  endtask

  // The clock stops for 2 us in period 3 of the third counted slot, in the search, where a
  // counted decision always moves the code. The stretched window makes the master's charge
  // far too large, so a decision that got through would step the code down.
  task automatic clock_stop;
    int code_before;
    bit lost_seen = 0;
    set_model(21.3, 0.0, LOCK_NOISE);
    restart(3'd2);
    repeat (3) @(posedge window_p);
    code_before = code;
    pause = 2000.0;
    @(posedge window_p or posedge lost);
    if (lost) begin
      lost_seen = 1;
      @(posedge window_p);
    end
    if (!lost_seen || code != code_before) begin
      report("clock_stop_in_window", 0, $sformatf("lost %s, code %0d before the stop and %0d at the next window",
                                                 lost_seen ? "seen" : "never seen", code_before, code));
      return;
    end
    lock_case("clock_stop_in_window", LOCK_LIMIT + 2000.0);
  endtask

  task automatic reset_edges(input string pin);
    real seen_at, select_at, released;
    int held_before;
    bit loaded_at_once, held = 1;
    set_model(40.0, 0.1, LOCK_NOISE);
    restart(3'd3);
    wait_lock(LOCK_LIMIT, seen_at);
    #7.0;
    if (pin == "rstn") rstn = 1'b0;
    else vdd_low = 1'b1;
    #1.0;
    loaded_at_once = code == 6'd27 && parked() && !select && !lock;
    repeat (20) begin
      @(negedge clk);
      held &= code == 6'd27 && parked() && !select && !lock;
    end
    report(pin == "rstn" ? "rstn_low_loads_trim_code" : "vdd_low_high_loads_trim_code", loaded_at_once && held,
           $sformatf("code %0d, LOCK %b, select %b, preset %b, within 1 ns and for 1 us", code, lock, select, preset));
    if (pin == "rstn") rstn = 1'b1;
    else vdd_low = 1'b0;
    released = $realtime;
    start = released;
    fork
      first_window(3000.0, seen_at);
      begin
        select_at = -1.0;
        while (!select && $realtime - released < 3000.0) @(posedge clk);
        if (select) select_at = $realtime - released;
        @(negedge clk) held_before = code;
      end
    join
    report($sformatf("%s_release_waits", pin),
           seen_at >= 5 * SLOT && seen_at <= 5 * SLOT + 300.0 && select_at >= 4 * SLOT && select_at <= 4 * SLOT + 200.0
           && held_before == 6'd32,
           $sformatf("select at %.0f ns, first window at %.0f ns, code %0d once selected", select_at, seen_at,
                     held_before));
    lock_case($sformatf("%s_release_relocks", pin), LOCK_LIMIT);
  endtask

  // AUTO low or PD high from a random point of a slot while locked, held 3 us, then returned with
  // the modelled transconductance 10 % low for the first 2 us.
  task automatic hold_and_return(input string pin);
    real seen_at, relocked_at, returned;
    int held_code, slip;
    logic held_swap, held_level;
    bit held = 1;
    set_model(23.6, -0.2, LOCK_NOISE);
    restart(3'd6);
    wait_lock(LOCK_LIMIT, seen_at);
    repeat (20 + ($random(seed) & 7)) @(negedge clk);
    held_code = code;
    if (pin == "auto") auto = 1'b0;
    else pd = 1'b1;
    repeat (2) @(negedge clk);
    held_swap = swap;
    held_level = level;
    repeat (58) begin
      @(negedge clk);
      held &= code == held_code && parked() && !lock && swap == held_swap && level == held_level;
    end
    report($sformatf("%s_hold", pin), held,
           $sformatf("code %0d from %0d, LOCK %b, preset %b, over 3 us", code, held_code, lock, preset));
    if (pin == "auto") auto = 1'b1;
    else pd = 1'b0;
    returned = $realtime;
    lag_until = returned + LAG;
    code_changes = 0;
    first_window(3000.0, seen_at);
    report($sformatf("%s_return_waits", pin), seen_at >= 4 * SLOT + 100.0 && seen_at <= 5 * SLOT + 200.0,
           $sformatf("first window %.0f ns after the return", seen_at));
    start = returned;
    wait_lock(6000.0, relocked_at);
    wait_until(returned, 8000.0);
    slip = code_changes;
    report($sformatf("%s_return_relocks", pin), relocked_at > 0.0 && slip == 0 && code == held_code,
           $sformatf("LOCK again %.2f us after the return, %0d code changes in 8 us, code %0d", relocked_at / 1e3,
                     slip, code));
  endtask

  task automatic hold_in_search;
    set_model(50.0, 0.0, LOCK_NOISE);
    restart(3'd1);
    repeat (2) @(posedge window_p);
    @(negedge clk);
    auto = 1'b0;
    repeat (30) @(negedge clk);
    auto = 1'b1;
    start = $realtime;
    lock_case("auto_return_in_search_tracks", LOCK_LIMIT);
  endtask

  task automatic auto_low_at_reset;
    bit held = 1;
    set_model(12.0, 0.0, LOCK_NOISE);
    restart(3'd5, 1'b0);
    repeat (100) begin
      @(negedge clk);
      held &= code == 6'd45 && parked() && !lock;
    end
    report("auto_low_at_release_holds", held && select, $sformatf("code %0d, select %b after 5 us", code, select));
    auto = 1'b1;
    start = $realtime;
    lock_case("auto_rise_after_release_searches", LOCK_LIMIT);
  endtask

  // After LOCK the code must hold for 200 slots wherever the target sits within a step and
  // whatever the offset, and must move once the target moves by two steps.
  task automatic dither(input real at_offset, input real fraction);
    real locked_at, moved_at;
    int locked_code, changes, direction;
    string name = $sformatf("%+0.2f_at_%0.2f", at_offset, fraction);
    set_model(30.0 + fraction, at_offset, HOLD_NOISE);
    restart(3'd0);
    wait_lock(LOCK_LIMIT, locked_at);
    if (locked_at < 0.0) begin
      report({"no_dither_", name}, 0, "no lock");
      report({"follow_", name}, 0, "no lock");
      return;
    end
    locked_code = code;
    code_changes = 0;
    wait_until($realtime, 200 * SLOT);
    changes = code_changes;
    report({"no_dither_", name}, changes == 0 && lock,
           $sformatf("%0d code changes in 200 slots after LOCK at code %0d", changes, locked_code));
    locked_code = code;
    target += fraction < 0.5 ? 2.0 : -2.0;
    start = $realtime;
    direction = fraction < 0.5 ? 1 : -1;
    while ((int'(code) - locked_code) * direction <= 0 && $realtime - start < 64 * SLOT) @(negedge clk);
    moved_at = $realtime - start;
    report({"follow_", name}, (int'(code) - locked_code) * direction > 0,
           $sformatf("code %0d to %0d in %.0f slots after a move of two steps, %.2f steps from the moved target",
                     locked_code, code, moved_at / SLOT, code - target));
  endtask

  initial begin
    unknown_state_cleared();
    every_code();
    wrong_first_decision("wrong_first_decision_high", 60.0);
    wrong_first_decision("wrong_first_decision_low", 3.0);
    flagged_slots();
    clock_stop();
    reset_edges("rstn");
    reset_edges("vdd_low");
    hold_and_return("auto");
    hold_and_return("pd");
    hold_in_search();
    auto_low_at_reset();
    for (real at_offset = -1.5; at_offset < 1.51; at_offset += 0.25)
      for (real fraction = 0.0; fraction < 0.9; fraction += 0.25) dither(at_offset, fraction);
    $display("END");
    $finish(0);
  end

endmodule
