# Comparator offset over 30 samples

The first 30-sample mismatch record (make mismatch) gave three comp_offset samples beyond the row's 1.56 mV, although the 5 samples of CI hold. Samples 24 and 28 read -4.29 mV and -4.58 mV because their output rose at the first or second clock edge (85 ns and 147 ns), a start-up decision of the bench while the ramp still sat at its start. comp_offset now skips the decisions before 300 ns. The 5 samples of CI read the same as before.

The record was then run again (doc/mismatch.md). Sample 24 reads 0.16 mV, and sample 28 now flips well inside the ramp at -2.81 mV, a true offset. Samples 13 (-2.14 mV) and 28 stay beyond 1.56 mV, and the sigma over 30 samples is 0.82 mV against the plan's budget of 0.8 mV. Every sample still converts the 8 levels within 1 LSB. The comparator is unchanged, and the sigma stands in signoff/pending.
