`timescale 1ns / 1ps

module activity_tb;

  localparam real Period = 62.5;
  localparam real DecisionDelay = 10.0;
  localparam int Cycles = 16;
  localparam int Window = 32;

  logic        clk = 1'b0;
  logic        pd;
  logic        start = 1'b0;
  logic        idle = 1'b0;
  logic        cmp = 1'b0;
  logic        trk, rst, clkc, pre, doze, valid;
  logic [10:0] up, dn;
  logic [7:0]  data;
  logic [11:0] raw;

  sar_ctrl dut (
      .clk  (clk),
      .pd   (pd),
      .start(start),
      .idle (idle),
      .cmp  (cmp),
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

  always #(Period / 2) clk = ~clk;

  // random decisions from a fixed seed
  int seed = 1;
  always @(posedge clkc) cmp <= #(DecisionDelay) $random(seed);

  string mode;
  int conversions = 0;
  always @(posedge valid) conversions++;

  // the window starts on a rising edge and spans whole conversions
  task automatic record(input string file, output int converted);
    int first;
    @(posedge clk);
    first = conversions;
    $dumpfile(file);
    $dumpvars(0, dut);
    #(Window * Cycles * Period);
    $dumpflush;
    converted = conversions - first;
  endtask

  initial begin
    string file;
    int converted;
    if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("vcd=%s", file)) begin
      $display("activity: +mode and +vcd are needed");
      $fatal(1);
    end

    #1 pd = 1'b1;
    #(8 * Period);

    // back to back at 1 MS/s, start held high
    if (mode == "run") begin
      @(negedge clk) pd = 1'b0;
      #(4 * Period);
      @(negedge clk) start = 1'b1;
      #(4 * Cycles * Period);
      record(file, converted);
      if (converted != Window || $isunknown(data)) begin
        $display("activity: %0d conversions in the window, code %b", converted, data);
        $fatal(1);
      end

    end else if (mode == "pd") begin
      record(file, converted);

    // one conversion, then idle sleep with start low
    end else if (mode == "idle") begin
      @(negedge clk) begin
        pd = 1'b0;
        idle = 1'b1;
      end
      #(4 * Period);
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      #(2 * Cycles * Period);
      if (doze !== 1'b1) begin
        $display("activity: the core is not dozing after a conversion in idle sleep");
        $fatal(1);
      end
      record(file, converted);

    end else begin
      $display("activity: unknown mode %s", mode);
      $fatal(1);
    end

    $display("activity: %s window of %0d cycles, %0d conversions", mode, Window * Cycles, converted);
    $finish;
  end

endmodule
