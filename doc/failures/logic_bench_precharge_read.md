# Precharge read in the release time step

The first run of the logic bench began with the failure "pre high for 0.00 ns after release", followed by a first conversion that never started. The bench read pre in the same time step in which it released pd, before the continuous assignment of pre had been updated, so it took the precharge as already over and sent its one-cycle start pulse during it. The sequencer ignored that pulse, as it must while pre is high, and the conversion that the bench then watched did not exist. The bench now waits an eighth of a cycle after the release before it reads pre.
