`timescale 1ns / 1ps

// ngspice's d_cosim hangs on an Icarus port wider than 32 bits, so the outputs are split in two
module sar_cosim (
    input  logic [4:0]  controls,
    output logic [27:0] drive,
    output logic [19:0] result
);

  logic        trk, rst, clkc, pre, doze, valid;
  logic [10:0] up, dn;
  logic [7:0]  data;
  logic [11:0] raw;

  sar_ctrl control (
      .clk  (controls[4]),
      .pd   (controls[3]),
      .start(controls[2]),
      .idle (controls[1]),
      .cmp  (controls[0]),
      .trk  (trk),
      .rst  (rst),
      .clkc (clkc),
      .up   (up),
      .dn   (dn),
      .pre  (pre),
      .doze (doze),
      .data (data),
      .valid(valid),
      .raw  (raw)
  );

  assign drive  = {doze, trk, rst, clkc, pre, valid, up, dn};
  assign result = {data, raw};

endmodule
