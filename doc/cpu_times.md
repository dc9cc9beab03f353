# CPU time of the benches

The table gives the ngspice analysis time of every deck run in one run of `bash .ci/run` on a clean clone of commit 3edad80, with all four analog blocks extracted, on a machine with 8 cores. signoff ran up to 8 runs at once, and one more sine run of a design experiment shared the machine for most of the run. The figures come from the line that `rusage time` prints at the end of each deck, and .ci/run prints them again on every run. The whole CI run took 34.6 minutes of wall time, over the 25 minutes aimed at with the whole core drawn, and the spec check of signoff/fibsar.toml took 1871 s. The aim stands in signoff/pending.

| Bench | Runs | Longest run |
|---|---|---|
| common_mode | ff_hot, ss_cold, tt | 250.3 s (tt) |
| levels | ff_hot, ss_cold, tt and 5 mismatch samples at tt | 161.3 s (tt sample 3) |
| reference | ff_hot, ss_cold, tt | 133.1 s (ff_hot) |
| sampler_track | ff_hot, ss_cold, tt | 70.4 s (ff_hot) |
| ladder_extracted | ff_hot, ss_cold, tt | 52.9 s (ss_cold) |
| dac_weights | ff_hot, ss_cold, tt | 52.0 s (ff_hot) |
| wake | ff_hot, ss_cold, tt | 49.7 s (ff_hot) |
| idle | ff_hot, ss_cold, tt | 26.3 s (tt) |
| cm_settle | ff_hot, ss_cold, tt | 26.1 s (ss_cold) |
| dac_droop | ff_hot | 22.8 s (ff_hot) |
| sleep | ff_hot | 18.2 s (ff_hot) |
| comp_offset | ff_hot, ss_cold, tt and 5 mismatch samples at tt | 6.4 s (ff_hot) |
| comp_noise | ff_hot, ss_cold, tt | 3.6 s (ss_cold) |
| comp_delay | ff_hot, ss_cold, tt | 2.6 s (ss_cold) |

The command benches write no run.log of their own, so .ci/run does not print them. The analysis times in the logs of their block runs in the same run folders add up as follows.

| Command bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| sine (its transistor sine alone) | 1214 s (1025 s) | 1177 s (934 s) | 1261 s (979 s) |
| model | 242 s | 240 s | 247 s |
| agreement | 430 s | 404 s | 425 s |

The transistor sine runs once a corner, in the sine bench, which gives both sine_sndr and model_sine_agreement. It is the longest single run of CI, about 17 CPU-minutes a corner with all four blocks extracted against 12 before the comparator and cm_gen were drawn. The levels deck stays within the 3-minute limit of the CPU budget at 161 s at most, over its 2-minute target under this load.
