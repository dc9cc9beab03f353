# CPU time of the benches

The table gives the ngspice analysis time of every bench run in one run of `bash .ci/run` on a clean clone of commit 88edcf9, with all four analog blocks extracted, on a machine with 8 cores. signoff ran up to 8 runs at once, and for the first 13 minutes two runs of `make crossings` and up to three runs of `make idle-records` shared the machine. The figures come from the line that `rusage time` prints at the end of each deck. A command bench counts the decks that it runs in its own folder, and .ci/run prints both kinds on every run. The whole CI run took 22.3 minutes of wall time (from 02:40:06 to 03:02:26 UTC by the stage times that .ci/run prints), within the 25 minutes aimed at with the whole core drawn, and the spec check of signoff/fibsar.toml took 1169 s. A second clean-clone run, of commit 774440f, which changes only documents and doc/plots.py, had the machine to itself. It took 18.3 minutes to the CPU-time stage (from 03:18:29 to 03:36:48 UTC), its spec check took 942 s, and it gave the same figures, exit code and verdicts.

| Bench | Runs | Longest run |
|---|---|---|
| sine | ff_hot, ss_cold, tt | 1017.5 s (tt) |
| agreement | ff_hot, ss_cold, tt | 361.1 s (tt) |
| model | ff_hot, ss_cold, tt | 239.6 s (tt) |
| common_mode | ff_hot, ss_cold, tt | 153.8 s (tt) |
| levels | ff_hot, ss_cold, tt and 5 mismatch samples at tt | 124.0 s (tt sample 1) |
| reference | ff_hot, ss_cold, tt | 83.5 s (ff_hot) |
| sampler_track | ff_hot, ss_cold, tt | 53.7 s (tt) |
| dac_weights | ff_hot, ss_cold, tt | 43.4 s (ss_cold) |
| ladder_extracted | ff_hot, ss_cold, tt | 41.4 s (ff_hot) |
| wake | ff_hot, ss_cold, tt | 38.1 s (tt) |
| cm_settle | ff_hot, ss_cold, tt | 27.8 s (ss_cold) |
| idle | ff_hot, ss_cold, tt | 23.3 s (tt) |
| dac_droop | ff_hot | 18.5 s (ff_hot) |
| sleep | ff_hot | 14.0 s (ff_hot) |
| comp_offset | ff_hot, ss_cold, tt and 5 mismatch samples at tt | 8.6 s (tt sample 3) |
| comp_noise | ff_hot, ss_cold, tt | 3.5 s (tt) |
| comp_delay | ff_hot, ss_cold, tt | 2.4 s (ff_hot) |

The transistor sine runs once a corner, in the sine bench, which gives both sine_sndr and model_sine_agreement. Its deck alone took 806 s at tt, 724 s at ss_cold and 784 s at ff_hot, and the rest of each sine run is the block runs of the model's parameters, which run beside it. The sine runs started 3 to 6.5 minutes into the spec check and ended with it, so they set its length. Each sine bench starts its transistor sine ahead of its block runs, which shortens that chain by the 3 to 4 minutes of the block runs. In the run of commit 3edad80 the sine runs started eight minutes in, each ran its block runs first, and CI took 34.6 minutes.
