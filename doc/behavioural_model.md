# Behavioural SystemVerilog model

model/fibsar.sv is a behavioural model of the whole converter, the analog core and sar_ctrl together, for the system simulation of a design that integrates fibsar. It has the macro's clock and control pins and its output pins, and it takes the two analog inputs as real values. Its outputs change on the same clock edges as those of sar_ctrl, and each code is computed as the Python model (model/fibsar_model.py) computes it, with the DAC weights and the comparator offset of a chosen corner. The model is not synthesisable. It is written for Icarus Verilog 13 (`iverilog -g2012`).

## Ports

| Port | Direction | Type | Description |
|---|---|---|---|
| clk | input | logic | 16 MHz clock |
| pd | input | logic | power-down, active high, asynchronous |
| start | input | logic | starts a conversion on the rising clk edge on which it is seen high |
| idle | input | logic | idle sleep of the core between conversions; accepted and not modelled, because it moves no output edge |
| vinp, vinn | input | real | analog inputs in volts |
| trk | output | logic | sampler tracking, as sar_ctrl drives it |
| rst | output | logic | summing-node reset; its falling edge is the sampling instant |
| data[7:0] | output | logic | corrected code, held until the next code |
| valid | output | logic | high for one clock cycle when data is updated |
| raw[11:0] | output | logic | the twelve decisions, step 1 in bit 11 |

The core's internal controls (clkc, up, dn, pre, doze) have no port.

## Parameters

| Parameter | Default | Description |
|---|---|---|
| CORNER | "tt" | row of the corner table: "tt", "ss_cold", "ff_hot" or "ideal" |
| NOISE | 0 | 1 adds the kT/C noise of the sampled input and the comparator noise of every decision |
| SEED | 1 | seed of the noise draws |
| VREF | 1.2 | reference voltage in volts; the LSB is 2 VREF / 256 |

CORNER is an untyped parameter, because Icarus 13 does not pass a `parameter string` from one module to another. A name that is not in the table stops the simulation at time 0 with `$fatal`. The ideal row has the Fibonacci weights, a gain of 0.5 and no offset or noise, and gives round(Vdiff / LSB) + 128, clipped. The corner values were extracted at a vref of 1.2 V. The DAC moves scale with vref, so VREF sets the LSB, while the offset and the noise stay at their values in millivolts.

## Timing

The edges are those of sar_ctrl (datasheet, section Conversion), counted from the rising clk edge on which start is seen high (edge 0).

| Edge | Event |
|---|---|
| 0 | start seen, the conversion begins |
| 1.5 (falling) | rst falls and vinp − vinn is sampled |
| 2 | trk falls |
| 14 | data and raw registered, valid and trk rise |
| 14.5 (falling) | rst rises |
| 15 | valid falls |
| 16 | next conversion if start is high |

After a release of pd, a start is first taken on the fourth rising edge, where sar_ctrl's precharge has ended, and a start pulse before that is dropped. A rise of pd clears valid, data and raw, and abandons a conversion in progress.

## Conversion

At the sampling instant the model takes vdiff = vinp − vinn and runs the whole search at once in u, half an LSB (VREF / 256). Each of the twelve comparisons sees the residue less the comparator offset referred to the input (offset_mv / gain). Each of the first eleven moves the residue by the corner's extracted weight, and the twelfth only enters the adder. The correction adder sums the Fibonacci weights of the decisions that are 1, subtracts 60 and clips the result to 0 and 255, as sar_ctrl does. raw holds the decisions and data the code, both presented on edge 14.

With NOISE set, the sampled value gets a normal draw of ktc_noise_mv and every comparison a fresh draw of noise_mv / gain, both referred to the input. The draws come from `$dist_normal` with SEED, which returns integers, so they are taken in millionths of a sigma.

The model leaves out the sampler's tracking lag and the part of each DAC move that has not settled, so an input converts as if it had been held at its sampling instant. Both are small at 1 MS/s. In the model bench of the run named below, the tracking error near Nyquist was at most 0.074 LSB (ss_cold) and the unsettled part of the 144 move at most 0.0046 LSB (ff_hot), both from extracted layout. The Python model with the same parameters and no noise gives the same 64 codes on the transistor sine's input with and without these two terms, and an SNDR that differs by at most 0.013 dB over its 4096-conversion record near Nyquist. Nothing analog beyond the codes is carried: no supply or reference current, no dependence on the input common mode or on vref's source resistance, and no idle sleep.

## Corner table

The table in model/fibsar.sv holds the eleven weights, gain, offset_mv, noise_mv and ktc_noise_mv of each corner, written by model/behavioural.py from the command.log that the model bench (model/parameters.py) writes at each corner. The committed table comes from the model bench of `bash .ci/run` on a clean clone of commit da9b1d5, all four analog blocks extracted. The table below gives the same values referred to the input in LSB, as that run printed them.

| Corner | Offset | Comparator noise (rms) | kT/C noise (rms) | Both (rms) |
|---|---|---|---|---|
| tt | 0.0011 LSB | 0.0392 LSB | 0.0354 LSB | 0.0528 LSB |
| ss_cold | 0.0129 LSB | 0.0265 LSB | 0.0286 LSB | 0.0390 LSB |
| ff_hot | −0.0061 LSB | 0.0520 LSB | 0.0426 LSB | 0.0672 LSB |

After a new model run the table is written again, from the folder that holds CORNER/command.log for every corner:

```
build/venv/bin/python model/behavioural.py build/signoff/fibsar/spec/model --run "the model bench of bash .ci/run on a clean clone of COMMIT"
```

The generator reads each figure with the model bench's own parser and builds the Python model's parameter set from it, so a missing log, a missing or unreadable figure, a value that is not finite or a weight outside half to one and a half times its Fibonacci value stops it with exit code 1 and leaves the file as it was. Only the lines between the table markers are replaced.

## Use

The model is compiled with the design's own testbench, and its parameters are set on the instance. `-P` of iverilog reaches only the top module, so a corner chosen on the command line is passed down from a parameter of the testbench:

```
iverilog -g2012 -o system.vvp -Psystem_tb.CORNER='"ss_cold"' model/fibsar.sv system_tb.sv
```

```
fibsar #(.CORNER("tt"), .NOISE(1'b1), .SEED(7)) adc (
    .clk(clk), .pd(pd), .start(start), .idle(idle), .vinp(vinp), .vinn(vinn),
    .trk(), .rst(), .data(code), .valid(code_valid), .raw());
```

vinp and vinn must hold their values at the falling clk edge of the sampling instant. A testbench that changes them on that edge must do so before it moves clk, or the model may read the old value.

## Test

tests/test_behavioural.py runs in `make test`. It builds tests/fibsar_tb.sv with Icarus in a temporary folder, with the model and rtl/sar_ctrl.sv beside it (the kit's cell models from $PDK_ROOT, as for the logic benches). The testbench drives both from the clock, power-down and start of the converter decks, and sar_ctrl's comparator decides on a DAC with the model's own weights and offset. Every output of the model is compared with sar_ctrl's a quarter period after every clk edge, and each side reports the edge on which valid rose, its sampling instant, its sampled input and its code.

| Case | Check |
|---|---|
| the 8 levels of the levels deck, every corner | codes equal fibsar_model.convert on the sampled inputs with noise, lag and settling off, equal sar_ctrl's, and are 8, 42, 76, 110, 145, 179, 213 and 247 |
| the 64-point sine of the sine deck (484.4 kHz, −0.4 dBFS), every corner | sampled inputs equal the deck's sine at 416.25 ns + k µs within 1 nV, codes equal fibsar_model.convert and sar_ctrl's |
| timing, in every run above | no output differs from sar_ctrl's; valid and data come on edge 14 after the start edge and every 16 edges after it |
| start held through the release, pd in a conversion | outputs equal sar_ctrl's; the first code comes 14 edges after the fourth edge after the release |
| ideal corner, 1024 inputs at every code centre ±0.3 LSB and every code edge ±0.05 LSB | every code equals round(Vdiff / LSB) + 128, clipped; the model with one weight 2 u off or with the decision sign swapped fails this |
| NOISE at tt, seed 3, 200 conversions 1 sigma above the edge between codes 145 and 146 | the sigma read from the split of the codes lies within a factor 1.5 of the model's 0.0528 LSB; the same seed repeats the codes |
| corner table | the values that the model reads equal the table's, bit for bit; the generator writes the committed file again from logs of the table's values |
| bad sources | a missing log, a garbled or non-finite value, a missing figure and a weight out of range each fail the generator, as does a model file without its markers |

`build/venv/bin/python -m pytest -q tests/test_behavioural.py` on commit da9b1d5 with the model added gave 25 passed in 5.9 s, and `make test` 239 passed. In its noise case 174 of the 200 codes were 146, which reads as a sigma of 0.0469 LSB, 0.89 times the model's.
