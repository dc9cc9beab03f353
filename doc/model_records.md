# Model records

The model (model/fibsar_model.py) converts each input as the converter does, with the error sources that the block runs measure. The sampled value is the input less the sampler's lag times the input slope, plus the kT/C noise of both summing nodes referred to the input. Twelve comparisons follow. Each sees the residue less the comparator offset, plus a fresh comparator noise draw and the part of the last move that has not settled. Each of the first eleven decisions moves the residue by its extracted weight, and d(k) is 1 for a positive residue. The correction adder sums the Fibonacci weights of the decisions that are 1, subtracts 60 and clips the result to 0 and 255. With ideal parameters every code equals round(Vdiff / LSB) + 128, clipped.

| Parameter | Run (model/parameters.py) | Meaning |
|---|---|---|
| weights, gain | ladder_extracted deck | the eleven DAC moves in u against the input gain, and the summing-node swing over the input swing |
| offset_mv | comp_offset deck | comparator offset at its own input, referred to the input through the gain; a corner run has no mismatch, so this is the systematic offset |
| noise_mv | comp_noise deck | comparator noise at its own input, the estimate from .noise |
| ktc_noise_mv | step_settling deck | 2kT/C of the capacitance that topp presents with every ladder node floating, referred to the input |
| tracking | sampler_track deck | lag t0 + t2 x^2 + t4 x^4 (x = input over vref), fitted to the error at the 32 sampling instants |
| settling | step_settling deck | fraction of the 144 move still missing half a cycle after its source edge |

## Run

This file is written by `make records` (model/records.py) and is rewritten on every run. Every figure below comes from the behavioural model, with parameters from the block runs of the model bench at each corner, on the extracted ladder and sampler and the schematic comparator. The offset statistics of the yield come from the comp_offset runs of the schematic comparator.

| Item | Value |
|---|---|
| Commit | 5b7b8c9 (with uncommitted changes) |
| Command | `signoff sim signoff/fibsar.toml model --corner tt --out build/records/model_tt -j 2` |
| Command | `signoff sim signoff/fibsar.toml model --corner ss_cold --out build/records/model_ss_cold -j 2` |
| Command | `signoff sim signoff/fibsar.toml model --corner ff_hot --out build/records/model_ff_hot -j 2` |
| Command | `signoff sim signoff/fibsar.toml comp_offset --corner tt --samples 300 --out build/records/offset -j 2` |

## Parameters

The comparator offset at a corner is the systematic one, because a corner run has no mismatch.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| weight_144 | 143.931 | 143.92 | 143.917 |
| weight_89 | 88.9956 | 88.9708 | 88.9998 |
| weight_55 | 54.9727 | 54.9664 | 54.982 |
| weight_34 | 34.0476 | 34.0322 | 34.0641 |
| weight_21 | 20.9831 | 20.9771 | 20.992 |
| weight_13 | 13.032 | 13.0204 | 13.0441 |
| weight_8 | 7.98849 | 7.98322 | 7.99357 |
| weight_5 | 5.01991 | 5.01356 | 5.02713 |
| weight_3 | 2.99497 | 2.99256 | 2.99751 |
| weight_2 | 2.01434 | 2.01059 | 2.01881 |
| weight_1 | 0.998127 | 0.997252 | 0.999351 |
| gain | 0.451522 | 0.467298 | 0.430431 |
| offset_mv | 0.0922239 | -0.0732279 | 0.0413861 |
| noise_mv | 0.161523 | 0.128929 | 0.192328 |
| ktc_noise_mv | 0.314181 | 0.255023 | 0.376239 |
| settling_fraction | -1.31241e-06 | -4.43893e-06 | -3.30416e-05 |
| tracking_t0_ps | 28.7933 | 75.6385 | 22.7589 |
| tracking_t2_ps | 54.0436 | 309.308 | 2.54323 |
| tracking_t4_ps | -30.4258 | -424.318 | 5.8806 |
| sndr_db | 49.4649 | 49.5123 | 49.3794 |
| cpu_seconds | 110.316 | 114.397 | 116.059 |

## Linearity

Code histogram of a uniform ramp of 1048576 conversions from -130 to +130 LSB, with the end codes left out. INL is read at the transitions, against the line through the first and last.

| Corner | DNL (LSB) | INL (LSB) | Missing codes |
|---|---|---|---|
| tt | 0.056 | 0.125 | 0 |
| ss_cold | 0.049 | 0.105 | 0 |
| ff_hot | 0.087 | 0.140 | 0 |

## SNDR against input frequency

4096 conversions at -0.4 dBFS and 1 MS/s.

| Input (kHz) | tt (dB) | ss_cold (dB) | ff_hot (dB) |
|---|---|---|---|
| 7.6 | 49.45 | 49.52 | 49.39 |
| 61.3 | 49.44 | 49.50 | 49.34 |
| 122.8 | 49.46 | 49.52 | 49.37 |
| 245.8 | 49.44 | 49.51 | 49.36 |
| 368.9 | 49.44 | 49.49 | 49.36 |
| 484.1 | 49.47 | 49.51 | 49.38 |

## SNDR against amplitude

4096 conversions of a 484.1 kHz tone.

| Amplitude (dBFS) | tt (dB) | ss_cold (dB) | ff_hot (dB) |
|---|---|---|---|
| -0.4 | 49.47 | 49.51 | 49.38 |
| -1 | 48.88 | 48.93 | 48.81 |
| -3 | 46.57 | 46.67 | 46.49 |
| -6 | 43.93 | 43.99 | 43.86 |
| -10 | 39.49 | 39.54 | 39.43 |
| -20 | 29.60 | 29.67 | 29.55 |
| -40 | 10.65 | 10.70 | 10.57 |

## Mismatch yield

The comparator offset of each of the 300 fixed-seed mismatch samples of comp_offset at tt replaces the corner's offset in the tt parameter set, and the model's noise draws use the sample's number as seed. A sample passes with an SNDR of at least 44 dB (1024 conversions of a tone near Nyquist) and every code of the 8 levels within 2 LSB. Capacitor mismatch of the ladder is not sampled, because the ladder's weights come from one extracted run at tt.

| Item | Value |
|---|---|
| Samples with an offset | 300 |
| Passing | 300 (100.0 %) |
| Offset sigma (mV) | 1.021 |
| Worst offset (mV) | -4.093 |
| Lowest SNDR (dB) | 49.21 |
| Worst level error (LSB) | 1 |

Failing samples:

None.

## Failures

None.
