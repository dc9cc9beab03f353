# Resets open at the idle bench's operating point

The first idle run set vcm to its held level by .ic, yet vcm fell from 0.856 V to 0.302 V within 5 ns and stayed there. At the operating point the logic's outputs have not yet had an event, so rst was low, the resets were open and the ladder nodes settled away from vcm. When rst rose, the ladder shared its charge with the decoupler. The bench now holds doze, trk and rst high and pre low while its hold input is high, so the core has its doze levels from the operating point on.
