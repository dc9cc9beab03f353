# Comparator offset over 30 samples

The 30-sample mismatch record (make mismatch) gave three comp_offset samples beyond the row's 1.56 mV, although the 5 samples of CI hold. Samples 24 and 28 read -4.29 mV and -4.58 mV because their output rose at the second and first clock edge (147 ns and 85 ns), a start-up decision of the bench while the ramp still sits near -5 mV. Sample 13 flips well inside the ramp and reads -2.14 mV. Without the two start-up samples the offset sigma is 0.69 mV, inside the 0.8 mV budget, and one sample in 28 beyond 1.56 mV is about what that sigma predicts. The comparator is unchanged. The offset bench needs to ignore the first decisions before its figure can be trusted over more samples.
