# fibsar

fibsar is an 8-bit, 1 MS/s differential SAR ADC in SKY130 for the baseband of a duty-cycled radio receiver. Its DAC is a capacitive Fibonacci-weighted ladder in cap_mim_m3_1: an odd-term C-C ladder with C termination and an even-term ladder with C||C termination, summed on the comparator input. The DAC draws no static current and needs no bias, so the converter gives a correct first code about 1.08 us after power-down release. Twelve comparisons with Fibonacci step weights (144 down to 1, in half-LSB units) give every step a correctable range, and a digital adder removes early decision errors.

```
                 vref 1.2 V                     vdd
                     |                           |
 vinp --+     +------+------+   topp, topn  +----+-------+
        +---->| fib_dac     |-------------->| comparator |--- cmp ---+
 vinn --+     | two ladders |               | StrongARM, |           |
        |     | per side    |               | NAND SR    |           |
        |     +--+------+---+               +-----+------+           |
        |   bp   |      | vcm                     | clkc             |
   +----+----+   |  +---+----+           +--------+----------------+ |
   | sampler |---+  | cm_gen |<-- pd --->| sar_ctrl (SystemVerilog) |<+
   | 16 TGs  |      +--------+           | sequencer, SAR, adder    |<-- clk, start
   +---------+                           +--------------------------+--> data[7:0], valid, raw[11:0]
                                              trk, rst, up, dn, pre
```

## Results

Figures from `signoff run signoff/fibsar.toml` in CI, with every analog block as a transistor schematic with estimated wire loads and the logic running as its RTL in Icarus. No block is drawn or extracted yet. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C).

| Row | Limit | Worst | Where |
|---|---|---|---|
| Code error over 8 DC levels, typical (function_typical) | 2 LSB | 0 LSB | tt |
| Code error over 8 DC levels (dc_levels) | 2 LSB | 0 LSB | every corner |
| Code error over 8 DC levels, 5 mismatch samples (dc_levels_mismatch) | 2 LSB | 0 LSB | tt |
| Code error of the first conversion after release (wake_code) | 2 LSB | 0 LSB | every corner |
| Release to first correct code (wake_time) | 1200 ns | 1076.4 ns | every corner |
| Supply plus reference current at 1 MS/s (supply_current) | 100 uA | 20.35 uA | tt |
| Power-down current of the analog blocks (sleep_current) | 1 uA | 0.012 uA | ff_hot |
| Comparator decision time, 0.1 LSB input (comp_decision) | 10 ns | 8.16 ns | ss_cold |
| Comparator offset, worst of 5 mismatch samples (comp_offset) | 1.56 mV | 1.445 mV | tt |
| Comparator input noise, estimated from .noise (comp_noise) | 0.6 mV | 0.267 mV | ff_hot |
| Worst ladder weight error (dac_weight_error) | 0.15 LSB | 0.062 LSB | ff_hot |
| Worst signed sum of weight errors (dac_weight_sum) | 0.5 LSB | 0.309 LSB | ff_hot |
| Summing-node hold droop over 750 ns (dac_droop) | 0.2 LSB | 6.1e-5 LSB | ff_hot |
| vcm within 20 mV after release (cm_settle) | 293 ns | 66.0 ns | ss_cold |

The eight codes at every corner are 8, 42, 76, 110, 145, 179, 213 and 247, equal to round(Vdiff / LSB) + 128 for the levels -120, -86, -52, -18, 17, 51, 85 and 119 LSB. The comparator noise is an estimate from .noise at a DC operating point, because ngspice has no periodic noise analysis and its devices are silent in transient. The extracted ladder, the model, the logic bench, the flow and the planted faults are not built yet, and their rows stand in signoff/pending.

## Blocks

| Block | File | Contents |
|---|---|---|
| sampler | circuits/sampler.sp | 16 transmission gates (nfet_01v8_lvt and pfet_01v8) from vinp and vinn to the sampled half plates, with their trk drivers |
| fib_dac | circuits/fib_dac.sp | per side an odd ladder (89, 34, 13, 5, 2, 1) and an even ladder (144, 55, 21, 8, 3, 1) of 49 units, 24 half-unit reference switches, 13 reset switches to vcm |
| comparator | circuits/comparator.sp | StrongARM with a 32/1.25 input pair and a NAND SR latch |
| cm_gen | circuits/cm_gen.sp | gated res_high_po divider near vdd/2, 16-unit MIM decoupler, switched precharge divider |
| sar_ctrl | rtl/sar_ctrl.sv | sequencer, SAR register, Fibonacci correction adder, power-down and precharge control |

circuits/fibsar_core.sp wires the four blocks and is included by the converter benches. The benches are plain ngspice decks in benches/. The logic runs in every converter bench through ngspice's d_cosim with Icarus (rtl/sar_cosim.sv, built by `make rtl`). The device sizes come from the gm/ID, switch, leakage and delay tables in doc/tables, which tools/tables.py generates with ngspice on the kit. doc/design_review.rst holds the design review and doc/failures/ one note for each design failure met.

## Tools

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. It also needs ngspice 45 with d_cosim and its Icarus library, Icarus Verilog 13, GNU make and Python 3 with pytest (installed from requirements.txt).

## Use

On a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make levels` | builds the logic and runs the whole converter at the typical corner, printing its eight codes |
| `make test` | installs pytest, builds the logic and runs the project's tests, as CI does |

`make signoff` runs the whole sign-off, and `bash .ci/run` runs everything CI runs: the build, the tests, `signoff run` on every configuration in signoff/, the CPU time of every bench run, and the open items.
