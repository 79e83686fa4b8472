`timescale 1ns/1ps

module pudrix_tune_reset_tb;

  localparam real HALF = 25.0;
  localparam int CYCLES = 400;

  logic clk = 1'b0;
  logic rstn, auto, pd, vdd_low, decision, flag, lost;
  logic [2:0] trim;
  wire [5:0] code;
  wire preset, window_p, window_n, strobe, swap, level, select, lock;
  integer seed = 7;
  int errors;

  pudrix_tune dut (.*);

  wire [13:0] outputs = {lock, select, level, swap, strobe, window_n, window_p, preset, code};

  always #HALF clk = !clk;

  task automatic shake_inputs;
    {auto, pd, trim, decision, flag, lost} = $random(seed);
  endtask

  // Outputs are read just before and just after each rising edge, with every input but the
  // reset pins changed on each falling edge.
  task automatic check_held(input string name);
    errors = 0;
    repeat (CYCLES) begin
      @(negedge clk) shake_inputs();
      #(HALF - 1.0) check_outputs();
      #2.0 check_outputs();
    end
    if (errors == 0) $display("PASS %s", name);
    else $display("FAIL %s: %0d samples with an unknown output or a value other than the reset's", name, errors);
  endtask

  task automatic check_outputs;
    if ($isunknown(outputs)) errors++;
    else if (code != {trim, trim} || !preset || window_p || window_n || strobe || select || lock) errors++;
  endtask

  // The wrapper sees each clock edge and each input change pass through an unknown level, as an
  // adc_bridge with unequal thresholds gives it, and must follow a reference fed clean levels.
  logic [10:0] clean, blurred;
  wire [13:0] reference, wrapped;
  wire [5:0] reference_code;

  pudrix_tune reference_tune (
      .clk(clean[10]), .rstn(clean[9]), .auto(clean[8]), .pd(clean[7]), .trim(clean[6:4]),
      .vdd_low(clean[3]), .decision(clean[2]), .flag(clean[1]), .lost(clean[0]),
      .code(reference_code), .preset(reference[6]), .window_p(reference[7]), .window_n(reference[8]),
      .strobe(reference[9]), .swap(reference[10]), .level(reference[11]), .select(reference[12]),
      .lock(reference[13]));

  assign reference[5:0] = reference_code;

  pudrix_tune_cosim wrapper (.din(blurred), .dout(wrapped));

  task automatic drive(input logic [10:0] value);
    for (int bit_index = 0; bit_index < 11; bit_index++)
      if (clean[bit_index] != value[bit_index]) blurred[bit_index] = 1'bx;
    #0.3 blurred = value;
    clean = value;
  endtask

  task automatic check_blurred_edges;
    logic [10:0] value;
    int mismatches = 0;
    realtime first;
    value = 11'b0_0_1_0_101_0_0_0_0;
    clean = value;
    blurred = value;
    #10;
    for (int cycle = 0; cycle < 2000; cycle++) begin
      value[10] = 1'b1;
      drive(value);
      #(HALF - 0.3);
      if (wrapped !== reference && mismatches++ == 0) first = $realtime;
      value[10] = 1'b0;
      if (cycle == 10) value[9] = 1'b1;
      value[2:0] = $random(seed);
      value[0] = value[0] && value[1];
      value[1] = 1'b0;
      drive(value);
      #(HALF - 0.3);
      if (wrapped !== reference && mismatches++ == 0) first = $realtime;
    end
    if (mismatches == 0 && reference[12]) $display("PASS unknown_levels_through_the_wrapper");
    else if (mismatches == 0)
      $display("FAIL unknown_levels_through_the_wrapper: the reference never left its reset wait");
    else $display("FAIL unknown_levels_through_the_wrapper: %0d samples differ from the reference, the first at %.0f ns", mismatches, first);
  endtask

  initial begin
    rstn = 1'b0;
    vdd_low = 1'b0;
    shake_inputs();
    #(2 * HALF);
    check_held("reset_by_rstn");
    rstn = 1'b1;
    vdd_low = 1'b1;
    check_held("reset_by_vdd_low");
    check_blurred_edges();
    $display("END");
    $finish(0);
  end

endmodule
