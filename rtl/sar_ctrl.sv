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

  logic [3:0] cycle;
  logic       busy;
  logic [1:0] hold_off;
  logic       dozing;
  logic       waking;
  logic       fire_edge;
  logic       fire_copy;
  logic       reset_closed;
  logic       tracking;
  logic       ready;
  logic       go;
  logic       ending;

  // precharge window after release
  always_ff @(posedge clk or posedge pd) begin
    if (pd) hold_off <= 2'd3;
    else if (hold_off != 2'd0) hold_off <= hold_off - 2'd1;
  end

  assign ready  = hold_off == 2'd0;
  assign ending = busy && cycle == 4'd15;
  assign go     = start && ready && (!busy || ending);

  // idle sleep: the core powers down once a conversion has ended with the resets closed, and a
  // start wakes it into a conversion at once, with one cycle of precharge during the tracking
  always_ff @(posedge clk or posedge pd) begin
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
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      busy  <= 1'b0;
      cycle <= 4'd0;
    end else if (go) begin
      busy  <= 1'b1;
      cycle <= 4'd0;
    end else if (busy && !ending) begin
      cycle <= cycle + 4'd1;
    end else begin
      busy <= 1'b0;
    end
  end

  // resets open from the falling edge of cycle 1 to that of cycle 14
  always_ff @(negedge clk or posedge pd) begin
    if (pd) reset_closed <= 1'b1;
    else reset_closed <= ~(busy && cycle >= 4'd1 && cycle <= 4'd13);
  end

  assign rst = reset_closed;

  // sampled halves released at cycle 2, tracking again from cycle 14
  always_ff @(posedge clk or posedge pd) begin
    if (pd) tracking <= 1'b1;
    else tracking <= ~(busy && cycle >= 4'd1 && cycle <= 4'd12);
  end

  assign trk = tracking;

  // comparator clock: high from each falling edge of cycles 2 to 13 to the next rising edge
  always_ff @(negedge clk or posedge pd) begin
    if (pd) fire_edge <= 1'b0;
    else if (busy && cycle >= 4'd2 && cycle <= 4'd13) fire_edge <= ~fire_edge;
  end

  always_ff @(posedge clk or posedge pd) begin
    if (pd) fire_copy <= 1'b0;
    else fire_copy <= fire_edge;
  end

  assign clkc = fire_edge ^ fire_copy;

  // successive approximation register
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      up <= '0;
      dn <= '0;
    end else if (busy && cycle >= 4'd2 && cycle <= 4'd12) begin
      up[4'd12 - cycle] <= cmp;
      dn[4'd12 - cycle] <= ~cmp;
    end else if (busy && cycle == 4'd13) begin
      up <= '0;
      dn <= '0;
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

  assign total = weight_sum(up, cmp);
  assign corrected = total - 9'(Offset);

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      data  <= '0;
      raw   <= '0;
      valid <= 1'b0;
    end else if (busy && cycle == 4'd13) begin
      raw   <= {up, cmp};
      valid <= 1'b1;
      if (total < 9'(Offset)) data <= 8'd0;
      else if (corrected > 9'd255) data <= 8'd255;
      else data <= corrected[7:0];
    end else begin
      valid <= 1'b0;
    end
  end

endmodule
