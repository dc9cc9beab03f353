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

This file is written by `make records` (model/records.py) and is rewritten on every run. Every figure below comes from the behavioural model, with parameters from the block runs of the model bench at each corner, with all four analog blocks extracted. The offset statistics of the yield come from the comp_offset runs of the extracted comparator.

| Item | Value |
|---|---|
| Commit | e4f7ded (with uncommitted changes) |
| Command | `signoff sim signoff/fibsar.toml model --corner tt --out build/records/model_tt -j 2` |
| Command | `signoff sim signoff/fibsar.toml model --corner ss_cold --out build/records/model_ss_cold -j 2` |
| Command | `signoff sim signoff/fibsar.toml model --corner ff_hot --out build/records/model_ff_hot -j 2` |
| Command | `signoff sim signoff/fibsar.toml comp_offset --corner tt --samples 300 --out build/records/offset -j 2` |

## Parameters

The comparator offset at a corner is the systematic one, because a corner run has no mismatch.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| weight_144 | 143.922 | 143.902 | 143.913 |
| weight_89 | 88.9858 | 88.9524 | 88.9956 |
| weight_55 | 54.973 | 54.9653 | 54.9818 |
| weight_34 | 34.0463 | 34.0292 | 34.0635 |
| weight_21 | 20.9832 | 20.9766 | 20.992 |
| weight_13 | 13.0307 | 13.018 | 13.0438 |
| weight_8 | 7.98755 | 7.9815 | 7.99314 |
| weight_5 | 5.01942 | 5.01262 | 5.02712 |
| weight_3 | 2.99463 | 2.99192 | 2.99729 |
| weight_2 | 2.01416 | 2.01025 | 2.01892 |
| weight_1 | 0.998034 | 0.997035 | 0.999449 |
| gain | 0.408503 | 0.425645 | 0.385519 |
| offset_mv | 0.0124494 | 0.0515002 | -0.0218046 |
| noise_mv | 0.150051 | 0.105786 | 0.187715 |
| ktc_noise_mv | 0.331659 | 0.268093 | 0.399605 |
| settling_fraction | -6.16551e-06 | -1.11404e-05 | -6.3792e-05 |
| tracking_t0_ps | 28.827 | 75.3646 | 22.6992 |
| tracking_t2_ps | 54.0145 | 310.703 | 3.64666 |
| tracking_t4_ps | -30.4105 | -425.784 | 4.59581 |
| sndr_db | 49.452 | 49.5035 | 49.3517 |
| cpu_seconds | 134.527 | 149.994 | 134.54 |

## Linearity

Code histogram of a uniform ramp of 1048576 conversions from -130 to +130 LSB, with the end codes left out. INL is read at the transitions, against the line through the first and last.

| Corner | DNL (LSB) | INL (LSB) | Missing codes |
|---|---|---|---|
| tt | 0.066 | 0.122 | 0 |
| ss_cold | 0.061 | 0.093 | 0 |
| ff_hot | 0.087 | 0.137 | 0 |

## SNDR against input frequency

4096 conversions at -0.4 dBFS and 1 MS/s.

| Input (kHz) | tt (dB) | ss_cold (dB) | ff_hot (dB) |
|---|---|---|---|
| 7.6 | 49.45 | 49.49 | 49.34 |
| 61.3 | 49.41 | 49.50 | 49.32 |
| 122.8 | 49.46 | 49.50 | 49.34 |
| 245.8 | 49.44 | 49.50 | 49.34 |
| 368.9 | 49.44 | 49.51 | 49.35 |
| 484.1 | 49.45 | 49.50 | 49.35 |

## SNDR against amplitude

4096 conversions of a 484.1 kHz tone.

| Amplitude (dBFS) | tt (dB) | ss_cold (dB) | ff_hot (dB) |
|---|---|---|---|
| -0.4 | 49.45 | 49.50 | 49.35 |
| -1 | 48.88 | 48.96 | 48.80 |
| -3 | 46.56 | 46.68 | 46.50 |
| -6 | 43.93 | 44.00 | 43.83 |
| -10 | 39.47 | 39.55 | 39.36 |
| -20 | 29.60 | 29.66 | 29.51 |
| -40 | 10.65 | 10.70 | 10.56 |

## Mismatch yield

The comparator offset of each of the 300 fixed-seed mismatch samples of comp_offset at tt replaces the corner's offset in the tt parameter set, and the model's noise draws use the sample's number as seed. A sample passes with an SNDR of at least 44 dB (1024 conversions of a tone near Nyquist) and every code of the 8 levels within 2 LSB. Capacitor mismatch of the ladder is not sampled, because the ladder's weights come from one extracted run at tt.

| Item | Value |
|---|---|
| Samples with an offset | 300 |
| Passing | 300 (100.0 %) |
| Offset sigma (mV) | 0.718 |
| Worst offset (mV) | 2.487 |
| Lowest SNDR (dB) | 49.23 |
| Worst level error (LSB) | 1 |

Failing samples:

None.

## Failures

None.
