`timescale 1ns / 1ps

module sar_ctrl (
    input  logic        clk,
    input  logic        pd,
    input  logic        start,
    input  logic        idle,
    input  logic        cmp,
    output logic        trk,
    output logic        rst,
    output logic        clkc,
    output logic [10:0] up,
    output logic [10:0] dn,
    output logic        pre,
    output logic        doze,
    output logic [7:0]  data,
    output logic        valid,
    output logic [11:0] raw
);

  localparam int Steps = 12;
  localparam int Offset = 60;

  // step weights in half-LSB units, step 1 in the top byte
  localparam logic [Steps*8-1:0] Weights = {8'd144, 8'd89, 8'd55, 8'd34, 8'd21, 8'd13,
                                            8'd8, 8'd5, 8'd3, 8'd2, 8'd1, 8'd1};

  localparam int Groups = 4;

  logic [3:0]        cycle;
  logic [15:0]       phase;
  logic              busy;
  logic [1:0]        hold_off;
  logic              dozing;
  logic              waking;
  logic              fire_edge;
  logic              fire_copy;
  logic              reset_closed;
  logic              tracking;
  logic              ready;
  logic              go;
  logic              ending;
  logic              clock_live;
  logic              clock_busy;
  logic              clock_result;
  logic [Groups-1:0] clock_group;

  // The cycle is decoded once into one line a cycle. Windows of the count are read as ors of
  // these lines, because a magnitude compare maps to half adders that switch every cycle.
  for (genvar index = 0; index < 16; index++) begin : decode
    assign phase[index] = cycle == 4'(index);
  end

  // clock gates
  // The live clock stops only in power-down, where every flop is held in reset. Its gate is
  // transparent while clk is low, so the first rising edge after a release still arrives.
  sky130_fd_sc_hd__dlclkp_1 power_gate (.CLK(clk), .GATE(~pd), .GCLK(clock_live));

  // The conversion flops see the live clock only while busy, which is itself on the live clock,
  // so a start is never read behind a closed gate.
  sky130_fd_sc_hd__dlclkp_1 busy_gate (.CLK(clock_live), .GATE(busy), .GCLK(clock_busy));

  sky130_fd_sc_hd__dlclkp_1 result_gate (.CLK(clock_busy), .GATE(phase[13]), .GCLK(clock_result));

  // The decisions are clocked in four groups of steps (cycles 2 to 4, 5 to 7, 8 to 10, 11 and
  // 12) and at the clear in cycle 13. Fewer gates on the busy clock cost less than the extra
  // edges that the grouped flops see.
  for (genvar group = 0; group < Groups; group++) begin : group_gates
    sky130_fd_sc_hd__dlclkp_1 group_gate (
        .CLK (clock_busy),
        .GATE(|phase[4+3*group:2+3*group] || phase[13]),
        .GCLK(clock_group[group])
    );
  end

  // precharge window after release
  always_ff @(posedge clock_live or posedge pd) begin
    if (pd) hold_off <= 2'd3;
    else if (hold_off != 2'd0) hold_off <= hold_off - 2'd1;
  end

  assign ready  = hold_off == 2'd0;
  assign ending = busy && phase[15];
  assign go     = start && ready && (!busy || ending);

  // idle sleep: the core powers down once a conversion has ended with the resets closed, and a
  // start wakes it into a conversion at once, with one cycle of precharge during the tracking
  always_ff @(posedge clock_live or posedge pd) begin
    if (pd) begin
      dozing <= 1'b0;
      waking <= 1'b0;
    end else begin
      waking <= dozing && (go || !idle);
      if (dozing) dozing <= idle && !go;
      else dozing <= idle && ready && !go && (!busy || ending);
    end
  end

  assign pre  = ~pd & (~ready | waking);
  assign doze = dozing;

  // sequencer
  always_ff @(posedge clock_live or posedge pd) begin
    if (pd) busy <= 1'b0;
    else if (go) busy <= 1'b1;
    else if (ending) busy <= 1'b0;
  end

  // the count wraps to zero at the end of a conversion and rests there while not busy
  always_ff @(posedge clock_busy or posedge pd) begin
    if (pd) cycle <= 4'd0;
    else cycle <= cycle + 4'd1;
  end

  // resets open from the falling edge of cycle 1 to that of cycle 14
  always_ff @(negedge clock_busy or posedge pd) begin
    if (pd) reset_closed <= 1'b1;
    else reset_closed <= ~(busy && |phase[13:1]);
  end

  assign rst = reset_closed;

  // sampled halves released at cycle 2, tracking again from cycle 14
  always_ff @(posedge clock_busy or posedge pd) begin
    if (pd) tracking <= 1'b1;
    else tracking <= ~(busy && |phase[12:1]);
  end

  assign trk = tracking;

  // comparator clock: high from each falling edge of cycles 2 to 13 to the next rising edge
  always_ff @(negedge clock_busy or posedge pd) begin
    if (pd) fire_edge <= 1'b0;
    else if (busy && |phase[13:2]) fire_edge <= ~fire_edge;
  end

  always_ff @(posedge clock_busy or posedge pd) begin
    if (pd) fire_copy <= 1'b0;
    else fire_copy <= fire_edge;
  end

  assign clkc = fire_edge ^ fire_copy;

  // successive approximation register
  for (genvar bit_index = 0; bit_index < Steps - 1; bit_index++) begin : decisions
    always_ff @(posedge clock_group[(Steps - 2 - bit_index) / 3] or posedge pd) begin
      if (pd) begin
        up[bit_index] <= 1'b0;
        dn[bit_index] <= 1'b0;
      end else if (phase[13]) begin
        up[bit_index] <= 1'b0;
        dn[bit_index] <= 1'b0;
      end else if (phase[Steps-bit_index]) begin
        up[bit_index] <= cmp;
        dn[bit_index] <= !cmp;
      end
    end
  end

  // fibonacci correction adder, decision 12 straight from the comparator
  logic [8:0] total;
  logic [8:0] corrected;

  function automatic logic [8:0] weight_sum(input logic [10:0] decisions, input logic last);
    logic [8:0] sum;
    sum = {8'd0, last};
    for (int step = 0; step < Steps - 1; step++) begin
      if (decisions[10-step]) sum = sum + {1'b0, Weights[(Steps-1-step)*8+:8]};
    end
    return sum;
  endfunction

  // The adder sees the decisions only in cycle 13, the one cycle whose sum is registered, so it
  // stays still through the search. The isolating gates are kit cells because synthesis
  // otherwise moves the condition behind the adder.
  logic [Steps-2:0] decided;
  logic             last;
  logic             summing;

  assign summing = phase[13];

  for (genvar bit_index = 0; bit_index < Steps - 1; bit_index++) begin : isolation
    sky130_fd_sc_hd__and2_1 isolate (.A(up[bit_index]), .B(summing), .X(decided[bit_index]));
  end

  sky130_fd_sc_hd__and2_1 isolate_last (.A(cmp), .B(summing), .X(last));

  assign total = weight_sum(decided, last);
  assign corrected = total - 9'(Offset);

  always_ff @(posedge clock_result or posedge pd) begin
    if (pd) begin
      data <= '0;
      raw  <= '0;
    end else begin
      raw <= {up, cmp};
      if (total < 9'(Offset)) data <= 8'd0;
      else if (corrected > 9'd255) data <= 8'd255;
      else data <= corrected[7:0];
    end
  end

  always_ff @(posedge clock_busy or posedge pd) begin
    if (pd) valid <= 1'b0;
    else valid <= busy && phase[13];
  end

endmodule
