`timescale 1ns/1ps
`default_nettype none

module pudrix_tune_cosim (
    input  wire [10:0] din,
    output wire [13:0] dout
);

  // An adc_bridge can pass an unknown state between its thresholds, and a clock going 0, X, 1
  // would then clock the logic twice. Each input keeps its last known level instead, and starts
  // low, which holds the logic in reset until RSTN is seen high.
  logic [10:0] known = '0;

  for (genvar bit_index = 0; bit_index < 11; bit_index++) begin : hold_known
    always @(din[bit_index])
      if (din[bit_index] === 1'b0 || din[bit_index] === 1'b1) known[bit_index] = din[bit_index];
  end

  wire [5:0] code;
  wire preset, window_p, window_n, strobe, swap, level, select, lock;

  pudrix_tune tune (
      .clk(known[10]),
      .rstn(known[9]),
      .auto(known[8]),
      .pd(known[7]),
      .trim(known[6:4]),
      .vdd_low(known[3]),
      .decision(known[2]),
      .flag(known[1]),
      .lost(known[0]),
      .code(code),
      .preset(preset),
      .window_p(window_p),
      .window_n(window_n),
      .strobe(strobe),
      .swap(swap),
      .level(level),
      .select(select),
      .lock(lock)
  );

  assign dout = {lock, select, level, swap, strobe, window_n, window_p, preset, code};

endmodule

`default_nettype wire
