# CPU time of the benches

The table gives the ngspice analysis time of every deck run in one run of `bash .ci/run` on a clean clone of commit 93e2305, on a machine with 8 cores, where signoff ran up to 8 runs at once and two design runs of other work shared the machine for the last 8 minutes. The figures come from the line that `rusage time` prints at the end of each deck, and .ci/run prints them again on every run. The whole CI run took 22.5 minutes of wall time, and the spec check of signoff/fibsar.toml took 1219 s.

| Bench | Runs | Longest run |
|---|---|---|
| common_mode | tt, ss_cold, ff_hot | 156.2 s (ff_hot) |
| reference | tt, ss_cold, ff_hot | 82.4 s (tt) |
| levels | tt, ss_cold, ff_hot and 5 mismatch samples at tt | 81.2 s (tt sample 3), 67.7 s at tt |
| sampler_track | tt, ss_cold, ff_hot | 60.6 s |
| dac_weights | tt, ss_cold, ff_hot | 37.0 s |
| ladder_extracted | tt, ss_cold, ff_hot | 30.0 s |
| wake | tt, ss_cold, ff_hot | 24.5 s |
| idle | tt, ss_cold, ff_hot | 14.9 s |
| dac_droop | ff_hot | 14.3 s |
| sleep | ff_hot | 8.1 s |
| comp_offset | 5 mismatch samples at tt | 3.2 s |
| comp_delay | tt, ss_cold, ff_hot | 1.9 s |
| comp_noise | tt, ss_cold, ff_hot | 1.7 s |
| cm_settle | tt, ss_cold, ff_hot | 0.7 s |

The command benches write no run.log of their own, so .ci/run does not print them. The analysis times in the logs of their block runs in the same run folders add up as follows.

| Command bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| sine (its transistor sine alone) | 895 s (722 s) | 811 s (657 s) | 861 s (737 s) |
| model | 130 s | 143 s | 147 s |
| agreement | 264 s | 242 s | 264 s |

The transistor sine runs once a corner, in the sine bench, which gives both sine_sndr and model_sine_agreement. The levels deck meets the 3-minute limit of the CPU budget in every run and its 2-minute target at 81 s at most.
