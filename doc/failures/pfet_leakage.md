# PMOS leakage at the fast hot corner

doc/tables/leakage.csv shows that pfet_01v8 at L = 0.15 um leaks about 57 nA per um when off with 1.98 V across it at 85 C, while L = 0.2 um leaks 0.13 nA per um and pfet_01v8_hvt 0.09 nA per um. pfet_01v8_lvt leaks about 400 nA per um. With some tens of um of PMOS off in power-down, the first buffer drafts would have used the whole 1 uA limit. Every PMOS that is off with a large drain voltage in power-down or hold is now drawn at L = 0.2 um or more, and no LVT PMOS is used. sleep gives 0.012 uA at ff_hot. The 400 nA per um holds with the gate at the source. The sampler's gates later took pfet_01v8_lvt, whose gate sits at vdd above both terminals in hold and power-down, where doc/tables/hold.csv gives about 2 pA per um at ff_hot (sampler_tracking_ss_cold.md).
