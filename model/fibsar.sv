// The corner table in this file is written by model/behavioural.py; run it again rather than edit the table.
`timescale 1ns / 1ps

// Behavioural model of the converter for system simulation, not for synthesis. The search is done in
// half-LSB units with the corner's DAC weights and comparator offset, as in the Python model. The
// sampler's tracking lag and the incomplete settling of the DAC moves are left out, so a fast input
// converts as if it had been held at the sampling instant.
module fibsar #(
    parameter      CORNER = "tt",
    parameter bit  NOISE  = 1'b0,
    parameter int  SEED   = 1,
    parameter real VREF   = 1.2
) (
    input  logic        clk,
    input  logic        pd,
    input  logic        start,
    input  logic        idle,
    input  real         vinp,
    input  real         vinn,
    output logic        trk,
    output logic        rst,
    output logic [7:0]  data,
    output logic        valid,
    output logic [11:0] raw
);

  localparam int Steps = 12;
  localparam int DacSteps = 11;
  localparam int Offset = 60;
  localparam int Codes = 256;
  localparam real Draw = 1.0e6;

  real weights[DacSteps];
  real gain;
  real offset_mv;
  real noise_mv;
  real ktc_noise_mv;

  // corner table begin, written by model/behavioural.py from the model bench of bash .ci/run on a clean clone of da9b1d5
  initial begin
    case (CORNER)
      "tt": begin
        weights = '{143.915, 88.9812, 54.9704, 34.0447, 20.9822, 13.0301, 7.98718, 5.01919, 2.99449, 2.0141, 0.997953};
        gain = 0.408388;
        offset_mv = 0.00405924;
        noise_mv = 0.150051;
        ktc_noise_mv = 0.331691;
      end
      "ss_cold": begin
        weights = '{143.901, 88.952, 54.9651, 34.0289, 20.9766, 13.0178, 7.98142, 5.01257, 2.9919, 2.01028, 0.996985};
        gain = 0.425518;
        offset_mv = 0.0515877;
        noise_mv = 0.105786;
        ktc_noise_mv = 0.268131;
      end
      "ff_hot": begin
        weights = '{143.902, 88.99, 54.9784, 34.0614, 20.9906, 13.0431, 7.99268, 5.02684, 2.99711, 2.0188, 0.999391};
        gain = 0.385409;
        offset_mv = -0.0220306;
        noise_mv = 0.187715;
        ktc_noise_mv = 0.399644;
      end
      "ideal": begin
        weights = '{144.0, 89.0, 55.0, 34.0, 21.0, 13.0, 8.0, 5.0, 3.0, 2.0, 1.0};
        gain = 0.5;
        offset_mv = 0.0;
        noise_mv = 0.0;
        ktc_noise_mv = 0.0;
      end
      default: $fatal(1, "fibsar: corner %0s is not in the table", CORNER);
    endcase
  end
  // corner table end

  function automatic int fibonacci(input int step);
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

  // $dist_normal returns an integer, so the draw is taken in millionths of a sigma
  integer seed = SEED;

  function automatic real normal();
    return $dist_normal(seed, 0, int'(Draw)) / Draw;
  endfunction

  // search and correction adder
  logic [Steps-1:0] decisions;
  logic [7:0]       code;
  real              sampled;

  task automatic convert(input real vdiff);
    real unit;
    real residue;
    real offset;
    real noise;
    real seen;
    int  total;
    unit    = VREF / Codes;
    sampled = vdiff;
    if (NOISE) sampled = sampled + 1e-3 * ktc_noise_mv * normal();
    residue = sampled / unit;
    offset  = 1e-3 * offset_mv / gain / unit;
    noise   = 1e-3 * noise_mv / gain / unit;
    total   = 0;
    for (int step = 0; step < Steps; step++) begin
      seen = residue - offset;
      if (NOISE) seen = seen + noise * normal();
      decisions[Steps-1-step] = seen > 0.0;
      if (decisions[Steps-1-step]) total += fibonacci(step);
      if (step < DacSteps) residue = decisions[Steps-1-step] ? residue - weights[step] : residue + weights[step];
    end
    if (total < Offset) code = 8'd0;
    else if (total - Offset > Codes - 1) code = 8'(Codes - 1);
    else code = 8'(total - Offset);
  endtask

  // sequencer, on the edges of sar_ctrl
  // A start is taken from the fourth rising edge after a release, as sar_ctrl's precharge ends, and
  // one held high starts the next conversion on the edge that ends cycle 15. idle only puts the
  // analog core to sleep between conversions, which moves no edge here.
  logic [1:0] hold_off;
  logic       busy;
  logic       counted;
  logic [3:0] cycle;
  logic       go;

  assign go = start && hold_off == 2'd0 && (!busy || cycle == 4'd15);

  always @(posedge clk or posedge pd) begin
    if (pd) begin
      hold_off <= 2'd3;
      busy     <= 1'b0;
      counted  <= 1'b0;
      cycle    <= 4'd0;
      trk      <= 1'b1;
      valid    <= 1'b0;
      data     <= '0;
      raw      <= '0;
    end else begin
      if (hold_off != 2'd0) hold_off <= hold_off - 2'd1;
      counted <= busy;
      if (go) busy <= 1'b1;
      else if (busy && cycle == 4'd15) busy <= 1'b0;
      if (busy) begin
        cycle <= cycle + 4'd1;
        trk   <= !(cycle >= 4'd1 && cycle <= 4'd12);
        valid <= cycle == 4'd13;
        if (cycle == 4'd13) begin
          data <= code;
          raw  <= decisions;
        end
      end
    end
  end

  // the input is sampled where rst falls, on the falling edge of cycle 1
  always @(negedge clk or posedge pd) begin
    if (pd) rst <= 1'b1;
    else if (counted) begin
      rst <= !(busy && cycle >= 4'd1 && cycle <= 4'd13);
      if (busy && cycle == 4'd1) convert(vinp - vinn);
    end
  end

endmodule
