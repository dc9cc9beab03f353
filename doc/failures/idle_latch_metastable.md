# Comparator latch metastable in doze

The leakage bench drew 58 uA at ff_hot in doze, against 6.4 nA in the idle bench. Its operating point left the comparator's NAND latch with both outputs at 0.88 V, and with no clock and no noise nothing moved it, so both NAND gates conducted. After a real conversion the latch holds the last decision. Both idle benches now set cmp high and cmpb low by .ic.
