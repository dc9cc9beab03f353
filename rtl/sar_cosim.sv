`timescale 1ns / 1ps

// ngspice's d_cosim hangs on an Icarus port wider than 32 bits, so the outputs are split in two
module sar_cosim (
    input  logic [3:0]  controls,
    output logic [26:0] drive,
    output logic [19:0] result
);

  logic        trk, rst, clkc, pre, valid;
  logic [10:0] up, dn;
  logic [7:0]  data;
  logic [11:0] raw;

  sar_ctrl control (
      .clk  (controls[3]),
      .pd   (controls[2]),
      .start(controls[1]),
      .cmp  (controls[0]),
      .trk  (trk),
      .rst  (rst),
      .clkc (clkc),
      .up   (up),
      .dn   (dn),
      .pre  (pre),
      .data (data),
      .valid(valid),
      .raw  (raw)
  );

  assign drive  = {trk, rst, clkc, pre, valid, up, dn};
  assign result = {data, raw};

endmodule
