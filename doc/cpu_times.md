# CPU time of the benches

The CPU time of a bench run is the ngspice analysis time of its deck, from the line that `rusage time` prints at its end. A command bench runs its own decks in its folder and counts their sum. `bash .ci/run` prints, through tools/cpu_times.py, the time of every run, the longest run of each bench with its longest wall time, the sum of each bench's runs and the total of each configuration. The wall time of a run is counted from the command file that signoff writes as it starts the tool to the last write of the tool's log. Every stage line of .ci/run gives the time, the load average and the cores.

The analysis time of a run grows with what else runs on the machine, because the runs share its caches and memory. The model bench at tt took 685 s with four other runs beside it, and 2572 s in a sign-off of an earlier cut that kept about 20 runs going on 8 cores. Totals compare only between runs at a similar load, so the before and after of the two-core runs below ran side by side, each on two cores of its own.

## Clean-clone runs

| Run | Commit | Cores | Load while it ran | Wall time | Spec check of fibsar | Bench CPU |
|---|---|---|---|---|---|---|
| `bash .ci/run`, clean clone, empty HOME | 97da867 | 8 | nothing else ran; load 0.7 to 2.8 at the stage starts, about 11 during the spec check | 14.4 min (10:27:54 to 10:42:18 UTC) | 711 s | 99.2 min |
| `bash .ci/run`, clean clone, empty HOME, `taskset -c 0,1` | 97da867 | 2 | the run of 91e308a below on two other cores; load 1.8 to 4.7 at the stage starts | 42.8 min (10:42:26 to 11:25:16 UTC) | 2319 s | 74.8 min |
| `signoff run signoff/fibsar.toml` alone, `taskset -c 2,3` | 91e308a | 2 | beside the two-core CI run above | 61.3 min (10:43:37 to 11:44:55 UTC) | 3646 s | 131.6 min (fibsar only) |
| `bash .ci/run`, clean clone, empty HOME | 54d3875 | 8 | nothing else ran | 12.6 min | 622 s | 86.7 min |
| `signoff run signoff/fibsar.toml` alone | 91e308a | 8 | beside another job's bench runs, load 9 to 18 | 19.9 min | 1180 s | 122.7 min (fibsar only) |

Commit 54d3875 has the same benches as 97da867, whose further changes print the wall times and raise the flow's time-out. The two 8-core CI runs gave equal figures, and their bench CPU differs by 14 % with nothing else running, so the speed of this shared machine varies by that much between runs. The design review (finding E1) gives the runs of 91e308a that failed CI: 49 minutes on a loaded 8-core machine with the transistor sine at tt over its 30-minute time-out, 41 minutes and 229 CPU-minutes on the same machine with nothing else running, and 95 minutes and 181 CPU-minutes on two of its cores.

## The drawn core

From commit da9b1d5 every converter bench simulates the flat extraction of the drawn core in place of the four blocks with the floorplan's wire loads. `signoff extract` of fibsar_core, with its LVS match, takes about 6 s of wall time, and the pex check of signoff/fibsar_core.toml took 3 s in the 8-core run below. The flat core adds no CPU time that the spread between runs would show: all benches took 84.3 CPU-minutes in the 8-core CI run of da9b1d5 (81.2 of them in fibsar) against 99.2 in the run of 97da867, and the longest runs of the converter benches lie within the 14 % spread between runs of the former ones.

| Run | Commit | Cores | Load while it ran | Wall time | Spec check of fibsar | Bench CPU |
|---|---|---|---|---|---|---|
| `bash .ci/run`, clean clone, empty HOME | da9b1d5 | 8 | a helper's Python and Icarus runs and one short ngspice run beside it; load 1.6 to 4.0 at the stage starts | 11.8 min (13:04:52 to 13:16:38 UTC) | 576 s | 84.3 min |
| `bash .ci/run`, clean clone, empty HOME, `taskset -c 0,1` | da9b1d5 | 2 | the macro flow, a helper's Icarus runs and one transistor-level run on other cores; load 1.5 to 2.7 at the stage starts | 34.4 min (13:17:20 to 13:51:41 UTC) | 1859 s | 58.7 min |

| Configuration | Bench | Longest analysis, 8 cores | Longest wall, 8 cores | Longest wall, 2 cores | Time-out (over the 8-core wall) |
|---|---|---|---|---|---|
| fibsar | agreement | 132 s | 139 s | 108 s | 20 min (9 times) |
| fibsar | common_mode | 158 s | 161 s | 110 s | 30 min (11 times) |
| fibsar | levels | 74 s | 75 s | 69 s | 20 min (16 times) |
| fibsar | model | 875 s | 493 s | 621 s | 60 min (7 times) |
| fibsar | reference | 91 s | 92 s | 51 s | 15 min (10 times) |
| fibsar | sampler_track | 140 s | 143 s | 66 s | 20 min (8 times) |
| fibsar | wake | 23 s | 24 s | 18 s | 10 min (25 times) |
| fibsar | idle | 15 s | 17 s | 25 s | 10 min (36 times) |
| fibsar | flow | no deck | 264 s | 255 s | 30 min (7 times) |
| fibsar_core | sleep | 7 s | 8 s | 11 s | 10 min (77 times) |

The two runs gave the same figures. Every other bench's longest run moved by less than the spread between runs, and its time-out in the table of the next section holds it at least four times over.

## The macro

From commit 364b45d CI also builds the macro (`make macro`: the flow on the logic's flat die, its netlist, the macro's GDS and LEF) before the sign-off, and runs signoff/fibsar_macro.toml. The build stage with the macro took 2.9 minutes on 8 cores. The macro's extraction, with its LVS match of about 4,600 logic transistors beside the core, took 16 s in the pex check. Its two benches simulate the whole macro flat, with the logic as transistors, so they are the longest single runs after the model bench.

| Run | Commit | Cores | Load while it ran | Wall time | Spec check of fibsar | Bench CPU |
|---|---|---|---|---|---|---|
| `bash .ci/run`, clean clone, empty HOME | 364b45d | 8 | nothing else ran; load 0.2 to 4.0 at the stage starts | 22.0 min (14:01:54 to 14:23:53 UTC) | 567 s | 90.1 min |
| `bash .ci/run`, clean clone, empty HOME, `taskset -c 0,1` | 364b45d | 2 | one short extraction and layout build on other cores; load 0.9 to 1.7 at the stage starts | 44.7 min (14:24:41 to 15:09:24 UTC) | 1831 s | 65.0 min |

| Configuration | Bench | Runs | Longest analysis, 8 cores | Longest wall, 8 cores | Longest wall, 2 cores | Time-out (over the 8-core wall) |
|---|---|---|---|---|---|---|
| fibsar_macro | macro_leakage | ff_liberty | 65 s | 81 s | 89 s | 20 min (15 times) |
| fibsar_macro | macro_sleep | ff_hot | 419 s | 434 s | 440 s | 30 min (4.1 times) |
| fibsar | flow | tt | no deck | 302 s | 336 s | 30 min (6 times) |

The two runs gave the same figures. The build stage with the macro took 3.0 minutes on 2 cores. The conversion of the whole macro with the logic as transistors (`make macro-conversion`, outside CI) took 408 s of analysis for one conversion at tt, against 18 s for the wake bench's two conversions with the RTL.

## Time-outs

Every bench's time-out is at least four times its longest run in the 8-core CI run, and the model bench's also covers the two-core run, where it runs its decks one after another. signoff's default time-out is 30 minutes for a bench that gives none. The tools of the four block configurations (DRC, LVS and extraction) took at most 5 s a run on 8 cores, against signoff's own time-outs of several minutes.

| Configuration | Bench | Runs | Longest analysis, 8 cores | Longest wall, 8 cores | Longest wall, 2 cores | Time-out (over the 8-core wall) |
|---|---|---|---|---|---|---|
| fibsar | agreement | tt, ss_cold, ff_hot | 177 s | 185 s | 127 s | 20 min (6 times) |
| fibsar | cm_settle | tt, ss_cold, ff_hot | 3 s | 4 s | 3 s | 30 min (486 times) |
| fibsar | common_mode | tt, ss_cold, ff_hot | 170 s | 173 s | 148 s | 30 min (10 times) |
| fibsar | comp_delay | tt, ss_cold, ff_hot | 1 s | 2 s | 1 s | 30 min (1005 times) |
| fibsar | comp_noise | tt, ss_cold, ff_hot | 2 s | 3 s | 3 s | 5 min (95 times) |
| fibsar | comp_offset | 5 samples at tt | 8 s | 9 s | 6 s | 30 min (196 times) |
| fibsar | dac_droop | ff_hot | 6 s | 9 s | 4 s | 30 min (195 times) |
| fibsar | dac_weights | tt, ss_cold, ff_hot | 55 s | 58 s | 16 s | 30 min (31 times) |
| fibsar | flow | tt | no deck | 245 s | 271 s | 30 min (7 times) |
| fibsar | idle | tt, ss_cold, ff_hot | 19 s | 22 s | 19 s | 10 min (27 times) |
| fibsar | ladder_extracted | tt, ss_cold, ff_hot | 28 s | 29 s | 20 s | 30 min (62 times) |
| fibsar | levels | tt, ss_cold, ff_hot and 5 samples at tt | 99 s | 101 s | 84 s | 20 min (12 times) |
| fibsar | logic | tt | no deck | 4 s | 3 s | 30 min (452 times) |
| fibsar | model | tt, ss_cold, ff_hot | 1056 s | 615 s | 805 s | 60 min (6 times) |
| fibsar | reference | tt, ss_cold, ff_hot | 92 s | 95 s | 80 s | 15 min (9 times) |
| fibsar | sampler_track | tt, ss_cold, ff_hot | 125 s | 128 s | 82 s | 20 min (9 times) |
| fibsar | sleep | ff_hot | 10 s | 12 s | 9 s | 10 min (49 times) |
| fibsar | wake | tt, ss_cold, ff_hot | 29 s | 31 s | 20 s | 10 min (20 times) |
| cm_gen | cm_settle | tt, ss_cold, ff_hot | 3 s | 3 s | 4 s | 30 min (548 times) |
| comparator | comp_delay | tt, ss_cold, ff_hot | 1 s | 2 s | 1 s | 30 min (990 times) |
| comparator | comp_offset | tt, ss_cold, ff_hot | 7 s | 7 s | 8 s | 30 min (254 times) |
| fib_dac | dac_weights | tt, ss_cold, ff_hot | 17 s | 19 s | 18 s | 30 min (97 times) |
| sampler | sampler_track | tt, ss_cold, ff_hot | 51 s | 53 s | 62 s | 20 min (22 times) |

## What was cut

The rows, corners and mismatch samples are those of 91e308a, and the three transistor sines still run. The cuts below were made in this order, and each saving was measured on its own at the typical corner, with a few runs beside it.

| Cut | Saving |
|---|---|
| The model bench runs the block runs (ladder, comparator offset and noise, step settling, sampler) once a corner and gives the model's SNDR, the transistor sine and the model on the sine's own input. The sine bench, which ran the same block runs again, is gone. | one set of block runs a corner, 95 s to 126 s at tt |
| The agreement bench leaves out the sampler run, because the levels are held while they are sampled and the model's lag terms scale with the input slope. Its model codes are unchanged. | 62 s to 82 s a corner |
| The transistor sine runs as four segments of 16 conversions, each from its own power-down release, with the phase of segment k moved by 16 k conversions. The SNDR comes from the whole 64-point record. The segments run beside the block runs, at most a quarter of the cores at once. | 2.6 % more simulated time for the four releases, and the longest run falls from 806 s to about 140 s at tt |
| The converter decks (levels, wake, sleep, idle, common mode, reference, sine) let the time step grow to 5 ns between clock edges, in place of the 1 ns print step. | levels at tt from 52441 to 39821 iterations and from 77.0 s to 58.1 s |
| cm_settle: reltol 1e-4 and 5 ns steps in place of 0.5 ns over its 40 us | 19.2 s to 1.6 s at tt |
| The ladder decks (dac_weights, ladder_extracted): reltol 1e-4 and 5 ns steps in place of 0.5 ns | 34.1 s to 20.4 s (ladder_extracted) and 23.4 s to 13.4 s (dac_weights) at tt |
| dac_droop: reltol 1e-4 and 5 ns steps | 12.2 s to 2.4 s at tt |
| sampler_track: 10 ns steps in place of 5 ns, reltol kept at 1e-4 | 79.4 s to 62.0 s at tt |
| step_settling: 5 ns steps in place of 0.5 ns | 10.0 s to 2.9 s at tt |
| comp_delay: 20 ps steps in place of 10 ps | 2.2 s to 1.2 s at tt |

The ladder, droop and cm_settle decks had run at the default reltol, which put single weights up to 0.01 off a run at 1e-5 with 0.5 ns steps, and vcm at the first sample of cm_settle up to 1.1 mV off. At 1e-4 they are within 0.0008 of that reference and within 0.1 mV. The sampler_track figure is 0.0005 LSB from a run at 1e-5 with 1 ns steps at ss_cold.

These were tried and not kept:

| Tried | Result |
|---|---|
| Device bypass (bypass=1) in the levels, common mode, reference and sine decks | 8 % less bench CPU in a full sign-off of fibsar, but the transistor sine lost 1.9 dB at tt and ss_cold, model_sine_agreement missed its row at 1.91 dB, reference_code rose to 2 LSB and one mismatch sample of dc_levels to 1 LSB |
| reltol 2e-3 in the levels deck | 38 % fewer iterations, vcm_error moved from 4.85 mV to 5.22 mV |
| chgtol 1e-13 in the levels deck | 28 % fewer time points, the vref current moved by 1.3 % |
| 10 ns or 20 ns steps in the levels deck | 3 % fewer iterations than 5 ns |
| Gear integration in the levels deck | more rejected time points than the trapezoidal rule |
| 5 ns steps in comp_offset | 10 % to 20 % fewer points, and the worst mismatch sample moved by 12 % of its margin |
| 50 ps steps in comp_noise | 4 times faster, but gm_mean moved by up to 0.9 %, and at 20 ps its drain-hold check stopped the deck at ff_hot (signoff/pending, comp_noise_hold_check) |
| All four sine segments at once beside the block runs | on 8 cores about 20 runs at once, and the model bench's longest run rose to 2572 s |

The two-core runs of 91e308a and 97da867 ran side by side, so their bench CPU compares directly. The benches of fibsar took 70.4 CPU-minutes against 131.6, which is 53.5 %, so the half aimed at was not reached with every row, corner, mismatch sample and transistor sine kept. With the block configurations (5.0 CPU-minutes before, from `signoff sim` of their benches at the three corners, run apart, and 3.7 after) and the faults, the CI run as a whole took 74.8 CPU-minutes against about 137, or 55 %. The transistor sine, whose 64 conversions a corner the rows need, takes 1922 of the 4224 CPU-seconds that remain in fibsar.

| Bench of fibsar | 91e308a, 2 cores | 97da867, 2 cores |
|---|---|---|
| sine, model and agreement (model and agreement after) | 5564.9 s | 2556.6 s |
| levels | 789.7 s | 569.7 s |
| common_mode | 491.3 s | 423.5 s |
| reference | 292.5 s | 219.9 s |
| sampler_track | 293.7 s | 220.7 s |
| dac_weights | 100.0 s | 41.9 s |
| ladder_extracted | 93.9 s | 50.7 s |
| wake | 90.9 s | 51.0 s |
| cm_settle | 61.9 s | 7.6 s |
| idle | 55.7 s | 44.9 s |
| comp_offset | 24.1 s | 22.2 s |
| dac_droop | 15.8 s | 2.9 s |
| sleep | 10.7 s | 6.9 s |
| comp_noise | 6.6 s | 5.7 s |
| comp_delay | 4.4 s | 2.2 s |
| all | 131.6 min | 70.4 min |

## Figures moved by the cuts

Before is the sign-off of 91e308a in the table above (fibsar) and `signoff sim` of the block benches of 91e308a at the three corners (block configurations). After is the 8-core CI run of 97da867. Every row figure whose fourth significant digit moved is listed. Codes, wake time, decision time, offset, noise and the logic's figures did not move. Figures that no row judges are not listed; of those, the model's SNDR at tt moved from 49.452 dB to 49.446 dB with the ladder weights and the settling fraction. The 2-core CI run gave the same figures as the 8-core one.

| Row | Corner | Before | After | Unit |
|---|---|---|---|---|
| cm_settle | ff_hot | 61.923 | 61.726 | ns |
| cm_settle | ss_cold | 94.954 | 94.768 | ns |
| cm_settle | tt | 78.045 | 77.747 | ns |
| dac_droop | ff_hot | 0.00025943 | 0.00023846 | LSB |
| dac_weight_error | ff_hot | 0.033315 | 0.033226 | LSB |
| dac_weight_error | ss_cold | 0.019959 | 0.020011 | LSB |
| dac_weight_error | tt | 0.027009 | 0.025836 | LSB |
| dac_weight_sum | ff_hot | 0.14022 | 0.14286 | LSB |
| dac_weight_sum | tt | 0.12244 | 0.12468 | LSB |
| idle_first_code | ss_cold | 878.18 | 877.9 | ns |
| ladder_weights | ff_hot | 0.04362 | 0.048881 | LSB |
| ladder_weights | ss_cold | 0.049192 | 0.049497 | LSB |
| ladder_weights | tt | 0.039204 | 0.042678 | LSB |
| model_sine_agreement | ss_cold | 0.25579 | 0.35725 | dB |
| model_sine_agreement | tt | 0.17759 | 0.09116 | dB |
| reference_charge | tt | 4.2179 | 4.2118 | pC |
| sampler_tracking | ff_hot | 0.0089604 | 0.0089891 | LSB |
| sampler_tracking | ss_cold | 0.060902 | 0.060717 | LSB |
| sampler_tracking | tt | 0.013827 | 0.013822 | LSB |
| sine_sndr | ss_cold | 48.916 | 48.815 | dB |
| sine_sndr | tt | 49.145 | 49.243 | dB |
| supply_current | tt | 19.842 | 19.848 | uA |
| supply_current_goal | tt | 19.842 | 19.848 | uA |
| vcm_error_levels | ff_hot | 7.9738 | 7.8503 | mV |
| vcm_error_levels | ss_cold | 2.8897 | 2.8784 | mV |
| vcm_error_levels | tt | 4.8489 | 4.7405 | mV |
| vcm_error_wake | ff_hot | 7.5948 | 7.6066 | mV |
| vcm_error_wake | ss_cold | 7.0836 | 6.9854 | mV |
| vcm_error_wake | tt | 1.7153 | 1.7278 | mV |
| fib_dac:ladder_weights | ff_hot | 0.035997 | 0.032696 | LSB |
| fib_dac:ladder_weights | ss_cold | 0.020017 | 0.019993 | LSB |
| fib_dac:ladder_weights | tt | 0.026132 | 0.025284 | LSB |
| sampler:tracking_error | ff_hot | 0.0084201 | 0.0079045 | LSB |
| sampler:tracking_error | ss_cold | 0.054289 | 0.054434 | LSB |
| sampler:tracking_error | tt | 0.012699 | 0.012767 | LSB |
| cm_gen:cm_settle | ff_hot | 61.923 | 61.726 | ns |
| cm_gen:cm_settle | ss_cold | 94.954 | 94.768 | ns |
| cm_gen:cm_settle | tt | 78.045 | 77.747 | ns |
