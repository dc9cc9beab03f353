# CPU time of the benches

The table gives the ngspice analysis time of every deck run in one run of `bash .ci/run` on a clean clone of commit 5d0fbc8, on a machine with 8 cores, where signoff ran up to 8 runs at once. The figures come from the line that `rusage time` prints at the end of each deck, and .ci/run prints them again on every run. The whole CI run took 22.7 minutes of wall time and 120 CPU-minutes, and the spec check of signoff/fibsar.toml took 1204 s.

| Bench | Runs | Longest run |
|---|---|---|
| levels | tt, ss_cold, ff_hot and 5 mismatch samples at tt | 110.6 s (ff_hot), 107.9 s at tt |
| sine | tt, ss_cold, ff_hot | 732.8 s (ff_hot) |
| sampler_track | tt, ss_cold, ff_hot | 71.0 s |
| ladder_extracted | tt, ss_cold, ff_hot | 34.3 s |
| dac_weights | tt, ss_cold, ff_hot | 27.3 s |
| wake | tt, ss_cold, ff_hot | 25.8 s |
| sleep | ff_hot | 12.0 s |
| dac_droop | ff_hot | 9.5 s |
| comp_offset | 5 mismatch samples at tt | 3.3 s |
| comp_noise | tt, ss_cold, ff_hot | 2.0 s |
| comp_delay | tt, ss_cold, ff_hot | 1.2 s |
| cm_settle | tt, ss_cold, ff_hot | 0.3 s |

The command benches write no run.log, so their time is not in the table. Separate runs gave about 2 CPU-minutes a corner for model, 3 for agreement (with one levels run) and 11 to 12 for model_sine (with one transistor sine), about 2.6 s for logic and about 2.7 CPU-minutes for flow. The levels deck meets the 3-minute limit of the CPU budget in every run, and stays within its 2-minute target at 111 s at most under full load with both drawn blocks extracted.
