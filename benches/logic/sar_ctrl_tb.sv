`timescale 1ns / 1ps

module sar_ctrl_tb;

  localparam real Period = 62.5;
  localparam real DecisionDelay = 10.0;
  localparam int Steps = 12;
  localparam int Cycles = 16;
  localparam int Shown = 30;

  logic        clk = 1'b0;
  logic        pd;
  logic        start = 1'b0;
  logic        idle_mode = 1'b0;
  logic        cmp = 1'b0;
  logic        trk, rst, clkc, pre, doze, valid;
  logic [10:0] up, dn;
  logic [7:0]  data;
  logic [11:0] raw;

  sar_ctrl dut (
      .clk  (clk),
      .pd   (pd),
      .start(start),
      .idle (idle_mode),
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

  int failures = 0;
  int checks = 0;
  int conversions = 0;

  function automatic int weight(input int step);
    case (step)
      0: return 144;
      1: return 89;
      2: return 55;
      3: return 34;
      4: return 21;
      5: return 13;
      6: return 8;
      7: return 5;
      8: return 3;
      9: return 2;
      default: return 1;
    endcase
  endfunction

  // behavioural residue and ideal comparator, in weight units (half an LSB)
  real vin = 0.0;
  real sampled = 0.0;

  function automatic real dac_level(input logic [10:0] up_bits, input logic [10:0] dn_bits);
    real level;
    level = 0.0;
    for (int step = 0; step < Steps - 1; step++) begin
      if (up_bits[10-step]) level = level + weight(step);
      if (dn_bits[10-step]) level = level - weight(step);
    end
    return level;
  endfunction

  always @(negedge rst) sampled = vin;

  // the real comparator latches on the rising edge of clkc and holds through its reset
  // up and dn are tested apart because $isunknown of their concatenation read 1 in Icarus 13 with both at zero
  always @(posedge clkc) begin
    if ($isunknown(up) || $isunknown(dn)) cmp <= #(DecisionDelay) 1'bx;
    else cmp <= #(DecisionDelay) (sampled - dac_level(up, dn) > 0.0);
  end

  // reference algorithm
  function automatic logic [11:0] reference(input real level);
    logic [11:0] decisions;
    real dac;
    dac = 0.0;
    for (int step = 0; step < Steps; step++) begin
      decisions[11-step] = (level - dac > 0.0);
      if (decisions[11-step]) dac = dac + weight(step);
      else dac = dac - weight(step);
    end
    return decisions;
  endfunction

  function automatic logic [7:0] ideal(input real level);
    int code;
    code = int'($floor(level / 2.0 + 0.5)) + 128;
    if (code < 0) code = 0;
    if (code > 255) code = 255;
    return 8'(code);
  endfunction

  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      if (failures <= Shown) $display("fail at %0.2f ns: %s", $realtime, what);
    end
  endtask

  task automatic wait_until(input real moment);
    if (moment > $realtime) #(moment - $realtime);
  endtask

  // one conversion from the rising edge e0 on which start is seen, checked at each quarter cycle
  // up to the cycle before stop; the code is checked from cycle 14; a conversion that wakes the
  // core from idle sleep has pre high through cycle 0
  task automatic watch(input real e0, input real level, input int stop, input bit woke = 1'b0);
    logic [11:0] decisions;
    logic [10:0] expected_up;
    logic [10:0] expected_dn;
    real position;
    int made;
    decisions = reference(level);
    for (int cycle = 0; cycle < stop; cycle++) begin
      for (int half = 0; half < 2; half++) begin
        position = cycle + 0.25 + 0.5 * half;
        wait_until(e0 + position * Period);
        check(rst === ((position > 1.5 && position < 14.5) ? 1'b0 : 1'b1),
              $sformatf("rst %b at cycle %0.2f", rst, position));
        check(trk === ((position > 2.0 && position < 14.0) ? 1'b0 : 1'b1),
              $sformatf("trk %b at cycle %0.2f", trk, position));
        check(clkc === ((half == 1 && cycle >= 2 && cycle <= 13) ? 1'b1 : 1'b0),
              $sformatf("clkc %b at cycle %0.2f", clkc, position));
        check(valid === ((cycle == 14) ? 1'b1 : 1'b0),
              $sformatf("valid %b at cycle %0.2f", valid, position));
        check(pre === ((woke && cycle == 0) ? 1'b1 : 1'b0), $sformatf("pre %b at cycle %0.2f", pre, position));
        check(doze === 1'b0, $sformatf("doze %b at cycle %0.2f", doze, position));

        made = (cycle >= 3 && cycle <= 13) ? cycle - 2 : 0;
        expected_up = '0;
        expected_dn = '0;
        for (int step = 0; step < made; step++) begin
          expected_up[10-step] = decisions[11-step];
          expected_dn[10-step] = ~decisions[11-step];
        end
        check(up === expected_up && dn === expected_dn,
              $sformatf("up %b dn %b at cycle %0.2f, expected %b and %b, input %0.3f u",
                        up, dn, position, expected_up, expected_dn, level));

        if (cycle >= 14) begin
          check(data === ideal(level),
                $sformatf("code %0d, expected %0d, input %0.3f u", data, ideal(level), level));
          check(raw === decisions,
                $sformatf("raw %b, expected %b, input %0.3f u", raw, decisions, level));
        end
      end
    end
    if (stop == Cycles) conversions++;
  endtask

  // idle cycles with resets closed and the DAC at mid-scale
  task automatic idle(input int count, input string where);
    for (int cycle = 0; cycle < count; cycle++) begin
      @(posedge clk);
      #(Period / 4);
      check(rst === 1'b1 && trk === 1'b1 && clkc === 1'b0 && valid === 1'b0 && up === '0 && dn === '0,
            $sformatf("%s: rst %b trk %b clkc %b valid %b up %b dn %b", where, rst, trk, clkc, valid, up, dn));
    end
  endtask

  // a single start pulse, raised and dropped away from the rising edge
  task automatic convert(input real level);
    real e0;
    @(negedge clk);
    vin = level;
    start = 1'b1;
    @(posedge clk);
    e0 = $realtime;
    #(Period / 4) start = 1'b0;
    watch(e0, level, Cycles);
  endtask

  // release pd 200 ns before a rising edge, as the wake bench does
  task automatic wake(output real moment);
    @(posedge clk);
    #(4 * Period - 200.0);
    pd = 1'b0;
    moment = $realtime;
  endtask

  // pre must stay high for at least two cycles and fall within three, with no sampling meanwhile
  task automatic precharge(input real released);
    #(Period / 8);
    while (pre === 1'b1 && $realtime < released + 4 * Period) begin
      check(rst === 1'b1 && trk === 1'b1 && clkc === 1'b0,
            $sformatf("conversion during precharge: rst %b trk %b clkc %b", rst, trk, clkc));
      #(Period / 8);
    end
    check(pre === 1'b0, "pre still high four cycles after release");
    check($realtime >= released + 2 * Period && $realtime < released + 3 * Period + Period / 8,
          $sformatf("pre high for %0.2f ns after release", $realtime - released));
  endtask

  // a start high for one whole cycle, raised and dropped just after rising edges
  task automatic pulse(input real level, output real e0);
    @(posedge clk);
    #2.0;
    vin = level;
    start = 1'b1;
    @(posedge clk);
    e0 = $realtime;
    #2.0 start = 1'b0;
  endtask

  // idle sleep: doze high, resets closed, no precharge
  task automatic asleep(input int count, input string where);
    for (int cycle = 0; cycle < count; cycle++) begin
      @(posedge clk);
      #(Period / 4);
      check(doze === 1'b1 && pre === 1'b0 && rst === 1'b1 && trk === 1'b1 && clkc === 1'b0
            && valid === 1'b0 && up === '0 && dn === '0,
            $sformatf("%s: doze %b pre %b rst %b trk %b clkc %b valid %b up %b dn %b", where, doze, pre,
                      rst, trk, clkc, valid, up, dn));
    end
  endtask

  // every output at rest, as in power-down
  task automatic at_rest(input string where);
    check(rst === 1'b1 && trk === 1'b1 && clkc === 1'b0 && valid === 1'b0 && up === '0 && dn === '0
          && pre === 1'b0 && doze === 1'b0,
          $sformatf("%s: rst %b trk %b clkc %b valid %b up %b dn %b pre %b doze %b", where, rst, trk, clkc,
                    valid, up, dn, pre, doze));
  endtask

  // gated clocks and clkc while a release near an edge is under test: no pulse shorter than half a
  // period, and the live clock rises only with clk
  localparam real ShortestPulse = Period / 2 - 0.01;
  bit armed = 1'b0;
  real live_changed = 0.0;
  real busy_changed = 0.0;
  real result_changed = 0.0;
  real clkc_changed = 0.0;
  real group_changed[4] = '{0.0, 0.0, 0.0, 0.0};
  real pre_fell = 0.0;

  function automatic bit at_rising_edge(input real moment);
    real offset;
    offset = moment - Period / 2 - Period * $floor((moment - Period / 2) / Period);
    return offset < 0.01 || offset > Period - 0.01;
  endfunction

  task automatic pulse_width(input string name, input logic level, input real changed);
    if (armed) begin
      check(level === 1'b0 || level === 1'b1, $sformatf("%s unknown", name));
      check($realtime - changed >= ShortestPulse,
            $sformatf("%s %s for %0.3f ns", name, level ? "low" : "high", $realtime - changed));
    end
  endtask

  always @(dut.clock_live) begin
    pulse_width("clock_live", dut.clock_live, live_changed);
    if (armed && dut.clock_live === 1'b1)
      check(at_rising_edge($realtime), "clock_live rose away from a rising clk edge");
    live_changed = $realtime;
  end

  always @(dut.clock_busy) begin
    pulse_width("clock_busy", dut.clock_busy, busy_changed);
    busy_changed = $realtime;
  end

  always @(dut.clock_result) begin
    pulse_width("clock_result", dut.clock_result, result_changed);
    result_changed = $realtime;
  end

  for (genvar group = 0; group < 4; group++) begin : group_widths
    always @(dut.clock_group[group]) begin
      pulse_width($sformatf("clock_group[%0d]", group), dut.clock_group[group], group_changed[group]);
      group_changed[group] = $realtime;
    end
  end

  always @(clkc) begin
    pulse_width("clkc", clkc, clkc_changed);
    clkc_changed = $realtime;
  end

  always @(negedge pre) pre_fell = $realtime;

  real over_range[10] = '{-261.5, 261.5, -300.3, 300.3, -376.6, 376.6, -383.7, 383.7, -420.2, 420.2};
  real level;
  real released;
  real e0;
  int expected;
  real near_edge[3] = '{-0.1, 0.0, 0.1};
  real near_level[3] = '{97.3, -181.6, 3.4};
  real first_edge;
  int late;

  // the flops reset on the edge of pd, so pd rises from unknown rather than starting high
  initial begin
    #1 pd = 1'b1;
    #(10 * Period);
    idle(2, "power-down");

    // fine sweep across the full range and past it
    wake(released);
    precharge(released);
    idle(2, "after release");
    level = -260.875;
    while (level < 261.0) begin
      convert(level);
      idle(1, "between conversions");
      expected++;
      level = level + 0.5;
    end

    // over-range and the clip at both ends
    foreach (over_range[index]) begin
      convert(over_range[index]);
      expected++;
    end

    // every code edge from both sides, start held high throughout
    @(negedge clk);
    vin = -255.05;
    start = 1'b1;
    @(posedge clk);
    e0 = $realtime;
    for (int edge_code = 1; edge_code <= 255; edge_code++) begin
      for (int side = 0; side < 2; side++) begin
        level = 2.0 * edge_code - 257.0 + (side == 0 ? -0.05 : 0.05);
        fork
          watch(e0, level, Cycles);

          // next input once trk has opened
          begin
            wait_until(e0 + 2.25 * Period);
            vin = (side == 0) ? level + 0.1 : 2.0 * edge_code - 255.05;
            if (edge_code == 255 && side == 1) #(10 * Period) start = 1'b0;
          end
        join
        expected++;
        e0 = e0 + Cycles * Period;
      end
    end
    idle(4, "after start dropped");

    // power-down in the middle of a conversion
    @(negedge clk);
    vin = 87.3;
    start = 1'b1;
    @(posedge clk);
    e0 = $realtime;
    #(Period / 4) start = 1'b0;
    watch(e0, 87.3, 6);
    wait_until(e0 + 6.3 * Period);
    pd = 1'b1;
    #1;
    check(rst === 1'b1 && trk === 1'b1 && clkc === 1'b0 && valid === 1'b0 && up === '0 && dn === '0
          && pre === 1'b0,
          $sformatf("power-down in a conversion: rst %b trk %b clkc %b valid %b up %b dn %b pre %b",
                    rst, trk, clkc, valid, up, dn, pre));
    idle(20, "power-down");

    // start raised during the precharge, seen 200 ns after the release
    wake(released);
    fork
      precharge(released);
      begin
        wait_until(released + Period / 2);
        vin = -45.7;
        start = 1'b1;
        wait_until(released + 200.0 + Period / 4);
        start = 1'b0;
      end
    join
    watch(released + 200.0, -45.7, Cycles);
    expected++;
    idle(3, "after the wake conversion");

    // start held high through power-down in a conversion and through the release
    @(negedge clk);
    start = 1'b1;
    vin = 12.6;
    @(posedge clk);
    e0 = $realtime;
    watch(e0, 12.6, 9);
    wait_until(e0 + 9.6 * Period);
    pd = 1'b1;
    idle(6, "power-down with start high");
    wake(released);
    vin = 201.2;
    precharge(released);
    @(posedge clk);
    e0 = $realtime;
    for (int index = 0; index < 4; index++) begin
      level = vin;
      fork
        watch(e0, level, Cycles);
        begin
          wait_until(e0 + 2.25 * Period);
          vin = -150.4 + 97.3 * index;
          if (index == 3) #(10 * Period) start = 1'b0;
        end
      join
      expected++;
      e0 = e0 + Cycles * Period;
    end
    idle(4, "after the held start");

    // one-cycle start, converted exactly once
    pulse(-133.4, e0);
    watch(e0, -133.4, Cycles);
    expected++;
    idle(3, "after a one-cycle start");

    // idle set between conversions: the core dozes at the next edge
    @(negedge clk) idle_mode = 1'b1;
    @(posedge clk);
    #(Period / 4);
    check(doze === 1'b1, "doze low one cycle after idle was set");
    asleep(5, "idle sleep");

    // idle cleared while dozing: one cycle of precharge, then awake
    @(negedge clk) idle_mode = 1'b0;
    @(posedge clk);
    #(Period / 4);
    check(doze === 1'b0 && pre === 1'b1, $sformatf("wake by idle: doze %b pre %b", doze, pre));
    @(posedge clk);
    #(Period / 4);
    check(pre === 1'b0, "pre still high two cycles after idle was cleared");
    idle(2, "after idle was cleared");
    convert(55.5);
    expected++;

    // conversions in idle sleep, each woken by a one-cycle start; the core dozes at the edge that
    // ends the conversion
    idle_mode = 1'b1;
    asleep(2, "idle sleep at the end of a conversion");
    for (int index = 0; index < 3; index++) begin
      level = 171.2 - 97.6 * index;
      pulse(level, e0);
      watch(e0, level, Cycles, 1'b1);
      expected++;
      asleep(3 + 5 * index, "idle sleep between conversions");
    end

    // start held high in idle sleep: back to back, woken once
    @(negedge clk);
    vin = 33.3;
    start = 1'b1;
    @(posedge clk);
    e0 = $realtime;
    for (int index = 0; index < 3; index++) begin
      level = vin;
      fork
        watch(e0, level, Cycles, index == 0);
        begin
          wait_until(e0 + 2.25 * Period);
          vin = 140.1 - 120.0 * index;
          if (index == 2) #(10 * Period) start = 1'b0;
        end
      join
      expected++;
      e0 = e0 + Cycles * Period;
    end
    asleep(3, "idle sleep after the held start");

    // start while asleep in power-down is dropped, and idle sleep resumes after the precharge
    @(negedge clk) pd = 1'b1;
    #1 at_rest("power-down from idle sleep");
    idle(3, "power-down from idle sleep");
    pulse(12.0, e0);
    idle(3, "power-down after a start");
    wake(released);
    precharge(released);
    @(posedge clk);
    #(Period / 4);
    check(doze === 1'b1, "doze low after the precharge in idle sleep");
    asleep(3, "idle sleep after the release");

    // power-down during the wake from idle sleep
    pulse(-77.7, e0);
    wait_until(e0 + Period / 2);
    check(pre === 1'b1, "pre low in the wake cycle");
    pd = 1'b1;
    #1 at_rest("power-down in the wake cycle");
    idle(4, "power-down in the wake cycle");
    idle_mode = 1'b0;

    // pd released in the high half of the clock, then raised again during the precharge
    @(posedge clk);
    #(Period / 5);
    pd = 1'b0;
    released = $realtime;
    wait_until(released + 1.5 * Period);
    check(pre === 1'b1, "pre low during the precharge");
    pd = 1'b1;
    #1 at_rest("power-down during the precharge");
    idle(3, "power-down during the precharge");
    @(posedge clk);
    #(Period / 5);
    pd = 1'b0;
    released = $realtime;
    precharge(released);
    idle(2, "after a release in the high half");
    convert(-0.6);
    expected++;

    // pd released close to a rising clk edge, 0.1 ns before it, on it and 0.1 ns after it, with start
    // held high. The bench's gates and flops have no delay, so the release before the edge is counted
    // there and the one after it at the next edge. These are the two outcomes of a release inside the
    // recovery window, so pre falls on the second or the third edge and the first code moves with it.
    foreach (near_edge[index]) begin
      @(negedge clk) pd = 1'b1;
      idle(3, "power-down before a release near an edge");
      level = near_level[index];
      vin = level;
      start = 1'b1;
      @(posedge clk);
      first_edge = $realtime + 2 * Period;
      wait_until(first_edge + near_edge[index]);
      armed = 1'b1;
      pd = 1'b0;
      released = $realtime;
      precharge(released);

      late = int'($floor((pre_fell - first_edge) / Period + 0.5)) - 2;
      check(at_rising_edge(pre_fell) && (late == 0 || late == 1),
            $sformatf("release %0.2f ns from an edge: pre fell %0.3f ns after that edge", near_edge[index],
                      pre_fell - first_edge));
      if (near_edge[index] != 0.0)
        check(late == (near_edge[index] > 0.0),
              $sformatf("release %0.2f ns from an edge: pre fell on edge %0d", near_edge[index], late + 2));
      $display("release %0.2f ns from an edge: pre fell on edge %0d after it", near_edge[index], late + 2);

      e0 = pre_fell + Period;
      fork
        watch(e0, level, Cycles);
        begin
          wait_until(e0 + Period / 4);
          start = 1'b0;
        end
      join
      expected++;
      idle(2, "after a release near an edge");
      armed = 1'b0;
    end

    check(conversions == expected, $sformatf("%0d conversions checked, %0d started", conversions, expected));
    $display("%0d checks over %0d conversions", checks, conversions);
    $display("failures = %0d", failures);
    $finish;
  end

  // a bench that never reaches its summary fails
  initial begin
    #(5000 * Cycles * Period);
    $display("bench did not finish");
    $fatal(1);
  end

endmodule
