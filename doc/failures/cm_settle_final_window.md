# cm_settle final level before the divider settles

cm_settle took the final level of vcm as its average from 2.1 to 2.2 us. With the 1 uA divider the time constant of vcm is about 7 us, so that average still lay 7.6 mV below the settled level at tt, and the settling time was measured against the wrong level. The transient now runs to 40 us and the final level is averaged over its last 100 ns.
