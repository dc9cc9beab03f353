`timescale 1ns / 1ps

// The model and sar_ctrl run side by side on the clock, power-down and start of the converter decks.
// sar_ctrl's comparator sees a DAC with the model's own weights and offset, so its codes must equal the
// model's and every output must change on the same edge.
module fibsar_tb #(
    parameter      CORNER = "tt",
    parameter bit  NOISE  = 1'b0,
    parameter int  SEED   = 1
);

  localparam real Period = 62.5;
  localparam real FirstRise = 10.0;
  localparam real HighTime = 31.25;
  localparam real Release = 100.0;
  localparam real StartRise = 290.0;
  localparam real FirstStep = 627.5;
  localparam real Conversion = 1000.0;
  localparam real DecisionDelay = 10.0;
  localparam real Vref = 1.2;
  localparam int  Limit = 4096;
  localparam int  Shown = 20;

  logic clk = 1'b0;
  logic pd = 1'b0;
  logic start = 1'b0;
  logic idle_mode = 1'b0;
  real  vinp = 0.6;
  real  vinn = 0.6;

  logic        trk, rst, valid;
  logic [7:0]  data;
  logic [11:0] raw;

  fibsar #(.CORNER(CORNER), .NOISE(NOISE), .SEED(SEED), .VREF(Vref)) model (
      .clk  (clk),
      .pd   (pd),
      .start(start),
      .idle (idle_mode),
      .vinp (vinp),
      .vinn (vinn),
      .trk  (trk),
      .rst  (rst),
      .data (data),
      .valid(valid),
      .raw  (raw)
  );

  logic        cmp = 1'b0;
  logic        rtl_trk, rtl_rst, clkc, pre, doze, rtl_valid;
  logic [10:0] up, dn;
  logic [7:0]  rtl_data;
  logic [11:0] rtl_raw;

  sar_ctrl logic_core (
      .clk  (clk),
      .pd   (pd),
      .start(start),
      .idle (idle_mode),
      .cmp  (cmp),
      .trk  (rtl_trk),
      .rst  (rtl_rst),
      .clkc (clkc),
      .up   (up),
      .dn   (dn),
      .pre  (pre),
      .doze (doze),
      .data (rtl_data),
      .valid(rtl_valid),
      .raw  (rtl_raw)
  );

  // stimulus
  bit          sine;
  int          count;
  string       path;
  logic [63:0] level_bits[Limit];
  logic [63:0] bits;
  real         frequency;
  real         amplitude;
  real         phase;

  function automatic real differential(input real moment);
    int index;
    if (sine) return 2.0 * amplitude * $sin(2.0 * 3.141592653589793 * frequency * moment * 1e-9 + phase);
    index = (moment < FirstStep) ? 0 : 1 + int'($floor((moment - FirstStep) / Conversion));
    if (index > count - 1) index = count - 1;
    return $bitstoreal(level_bits[index]) * 2.0 * Vref / 256.0;
  endfunction

  // The inputs are set before clk moves, so the model reads the new value on the same edge.
  task automatic drive();
    real difference;
    difference = differential($realtime);
    vinp = Vref / 2.0 + difference / 2.0;
    vinn = Vref / 2.0 - difference / 2.0;
  endtask

  int edges = 0;

  initial begin
    #(FirstRise);
    forever begin
      drive();
      clk = 1'b1;
      edges++;
      #(HighTime);
      drive();
      clk = 1'b0;
      #(Period - HighTime);
    end
  end

  // +start moves the rise of start, and +power adds a power-down of 200 ns from the given time
  real start_rise = StartRise;
  real power_down = 0.0;

  initial begin
    logic [63:0] value;
    if ($value$plusargs("start=%h", value)) start_rise = $bitstoreal(value);
    #1.5 pd = 1'b1;
    #(start_rise - 1.5) start = 1'b1;
  end

  initial begin
    logic [63:0] value;
    #(Release) pd = 1'b0;
    if ($value$plusargs("power=%h", value)) begin
      power_down = $bitstoreal(value);
      #(power_down - Release) pd = 1'b1;
      #200.0 pd = 1'b0;
    end
  end

  // sar_ctrl's comparator, latched on clkc and held through its reset
  real rtl_sampled = 0.0;

  always @(negedge rtl_rst) rtl_sampled = vinp - vinn;

  function automatic logic decide(input logic [10:0] up_bits, input logic [10:0] dn_bits);
    real unit;
    real residue;
    unit = Vref / 256;
    residue = rtl_sampled / unit;
    for (int step = 0; step < 11; step++) begin
      if (up_bits[10-step]) residue = residue - model.weights[step];
      else if (dn_bits[10-step]) residue = residue + model.weights[step];
    end
    return residue - 1e-3 * model.offset_mv / model.gain / unit > 0.0;
  endfunction

  always @(posedge clkc) cmp <= #(DecisionDelay) decide(up, dn);

  // the two sides compared a quarter period after every edge
  int mismatches = 0;

  always @(clk) begin
    #(Period / 4);
    if (!NOISE && {trk, rst, valid, data, raw} !== {rtl_trk, rtl_rst, rtl_valid, rtl_data, rtl_raw}) begin
      mismatches++;
      if (mismatches <= Shown)
        $display("differ at %0.2f ns: trk %b %b rst %b %b valid %b %b data %0d %0d raw %b %b", $realtime, trk,
                 rtl_trk, rst, rtl_rst, valid, rtl_valid, data, rtl_data, raw, rtl_raw);
    end
  end

  // one line a conversion from each side, with the edge that raised valid
  real sampled_at = 0.0;
  real rtl_sampled_at = 0.0;
  int  conversions = 0;
  int  rtl_conversions = 0;
  int  start_edge = -1;

  always @(posedge clk) if (start && start_edge < 0) start_edge = edges;

  always @(negedge rst) sampled_at = $realtime;
  always @(negedge rtl_rst) rtl_sampled_at = $realtime;

  always @(posedge valid) begin
    $display("model %0d edge %0d sampled %0.4f vdiff %h data %0d raw %b", conversions, edges, sampled_at,
             $realtobits(model.sampled), data, raw);
    conversions++;
  end

  always @(posedge rtl_valid) begin
    $display("rtl %0d edge %0d sampled %0.4f vdiff %h data %0d raw %b", rtl_conversions, edges, rtl_sampled_at,
             $realtobits(rtl_sampled), rtl_data, rtl_raw);
    rtl_conversions++;
  end

  initial begin
    sine = $test$plusargs("sine");
    if (!$value$plusargs("count=%d", count) || count < 1 || count > Limit) $fatal(1, "no count of conversions");
    if (sine) begin
      if (!$value$plusargs("frequency=%h", bits)) $fatal(1, "no frequency");
      frequency = $bitstoreal(bits);
      if (!$value$plusargs("amplitude=%h", bits)) $fatal(1, "no amplitude");
      amplitude = $bitstoreal(bits);
      if (!$value$plusargs("phase=%h", bits)) $fatal(1, "no phase");
      phase = $bitstoreal(bits);
    end else begin
      if (!$value$plusargs("levels=%s", path)) $fatal(1, "no levels file");
      $readmemh(path, level_bits, 0, count - 1);
    end

    #1;
    $display("corner %0s noise %0d seed %0d", CORNER, NOISE, SEED);
    for (int step = 0; step < 11; step++) $display("weight %0d %h", step, $realtobits(model.weights[step]));
    $display("gain %h", $realtobits(model.gain));
    $display("offset_mv %h", $realtobits(model.offset_mv));
    $display("noise_mv %h", $realtobits(model.noise_mv));
    $display("ktc_noise_mv %h", $realtobits(model.ktc_noise_mv));

    wait (conversions == count);
    #(2 * Period);
    $display("start_edge = %0d", start_edge);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

  initial begin
    #(StartRise + (Limit + 2) * Conversion);
    $fatal(1, "no end after %0d conversions", conversions);
  end

endmodule
