`timescale 1ns / 1ps

module reset_tb;

  localparam real Period = 62.5;
  localparam real DecisionDelay = 10.0;

  logic        clk = 1'b0;
  logic        pd;
  logic        start = 1'b0;
  logic        idle = 1'b0;
  logic        cmp = 1'bx;
  logic        trk, rst, clkc, pre, doze, valid;
  logic [10:0] up, dn;
  logic [7:0]  data;
  logic [11:0] raw;
  logic [27:0] drive;
  logic [19:0] result;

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

  // the wrapper that d_cosim runs, fed the same inputs
  sar_cosim cosim (
      .controls({clk, pd, start, idle, cmp}),
      .drive   (drive),
      .result  (result)
  );

  always #(Period / 2) clk = ~clk;

  // the comparator latch holds an unknown state until its first decision
  logic toggle = 1'b0;
  always @(posedge clkc) begin
    toggle = ~toggle;
    cmp <= #(DecisionDelay) toggle;
  end

  int unknown_outputs = 0;
  int probes = 0;

  function automatic int unknown_bits(input logic [63:0] value, input int width);
    int count;
    count = 0;
    for (int bit_index = 0; bit_index < width; bit_index++)
      if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) count++;
    return count;
  endfunction

  task automatic tally(input string name, input logic [63:0] value, input int width, input string when);
    int count;
    count = unknown_bits(value, width);
    if (count > 0) $display("unknown at %0.2f ns, %s: %s has %0d of %0d bits x or z", $realtime, when, name,
                            count, width);
    unknown_outputs += count;
  endtask

  task automatic probe(input string when);
    probes++;
    tally("trk", 64'(trk), 1, when);
    tally("rst", 64'(rst), 1, when);
    tally("clkc", 64'(clkc), 1, when);
    tally("pre", 64'(pre), 1, when);
    tally("doze", 64'(doze), 1, when);
    tally("valid", 64'(valid), 1, when);
    tally("up", 64'(up), 11, when);
    tally("dn", 64'(dn), 11, when);
    tally("data", 64'(data), 8, when);
    tally("raw", 64'(raw), 12, when);
    tally("drive", 64'(drive), 28, when);
    tally("result", 64'(result), 20, when);

    // an unknown gate enable would reach every flop behind it
    tally("clock_live", 64'(dut.clock_live), 1, when);
    tally("clock_busy", 64'(dut.clock_busy), 1, when);
    tally("clock_result", 64'(dut.clock_result), 1, when);
    tally("clock_group", 64'(dut.clock_group), 4, when);
  endtask

  task automatic probe_cycles(input int count, input string when);
    for (int cycle = 0; cycle < count; cycle++) begin
      @(posedge clk);
      #(Period / 4) probe(when);
      #(Period / 2) probe(when);
    end
  endtask

  initial begin
    #1 pd = 1'b1;
    #1 probe("power-down, before the first clock edge");
    probe_cycles(8, "power-down");

    // release between clock edges, then idle with cmp still unknown
    #(Period / 3) pd = 1'b0;
    #1 probe("just after release");
    probe_cycles(2, "precharge");
    probe_cycles(6, "after release, before the first start");

    // one full conversion
    @(negedge clk) start = 1'b1;
    @(posedge clk) #(Period / 4) start = 1'b0;
    probe_cycles(20, "first conversion and after it");

    // power-down in the middle of a conversion, then released again
    @(negedge clk) start = 1'b1;
    @(posedge clk) #(Period / 4) start = 1'b0;
    probe_cycles(7, "second conversion");
    #(Period / 5) pd = 1'b1;
    #1 probe("power-down during a conversion");
    probe_cycles(6, "power-down after a conversion");
    @(negedge clk) pd = 1'b0;
    #1 probe("just after the second release");
    probe_cycles(8, "after the second release");

    // idle sleep, a wake by start, and power-down while dozing
    @(negedge clk) idle = 1'b1;
    @(negedge clk) start = 1'b1;
    @(posedge clk) #(Period / 4) start = 1'b0;
    probe_cycles(20, "conversion into idle sleep");
    @(negedge clk) start = 1'b1;
    @(posedge clk) #(Period / 4) start = 1'b0;
    probe_cycles(20, "wake from idle sleep");
    #(Period / 3) pd = 1'b1;
    #1 probe("power-down while dozing");
    probe_cycles(4, "power-down from idle sleep");
    #(Period / 3) pd = 1'b0;
    probe_cycles(6, "release into idle sleep");

    $display("%0d probes of every output", probes);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
