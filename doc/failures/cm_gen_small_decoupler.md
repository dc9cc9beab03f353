# vcm error with the old decoupler on a weak divider

A 2 uA divider with the 16-unit decoupler left vcm 10.4 mV above its settled level at a sampling instant of the levels bench (tt), against the 10 mV row. The charge that the reset switches return when they close is not pulled back before the next sampling instant. The decoupler now holds 40 units, which cuts that step by 2.5 times.
