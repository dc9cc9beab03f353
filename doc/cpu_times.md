# CPU time of the benches

The table gives the ngspice analysis time of every bench run in one CI run of `bash .ci/run` on a clean clone, on a machine with 8 cores, where signoff ran up to 8 decks at once. The figures come from the line that `rusage time` prints at the end of each deck, and .ci/run prints them again on every run. The levels deck took 90 s of user time at the typical corner when it ran alone, so its longer figures here come from sharing the cores.

| Bench | Runs | Longest run |
|---|---|---|
| levels | tt, ss_cold, ff_hot and 5 mismatch samples at tt | 175 s (tt sample 3), 138 s at tt, 148 s at ss_cold, 156 s at ff_hot |
| wake | tt, ss_cold, ff_hot | 45 s |
| sleep | ff_hot | 14 s |
| dac_weights | tt, ss_cold, ff_hot | 32 s |
| dac_droop | ff_hot | 15 s |
| comp_noise | tt, ss_cold, ff_hot | 30 s |
| comp_offset | 5 mismatch samples at tt | 6 s |
| comp_delay | tt, ss_cold, ff_hot | 2 s |
| cm_settle | tt, ss_cold, ff_hot | 1 s |

The spec check of that run took 218 s of wall time. The levels deck meets the 3-minute limit of the CPU budget in every run, and misses its 2-minute target under full load. Each of the 8 levels runs then took between 138 s and 175 s.
