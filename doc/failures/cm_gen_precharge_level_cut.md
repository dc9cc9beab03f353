# Precharge level after the divider cut

With the main divider cut from 10 uA to about 1 uA, the precharge divider still held the level of the old divider, 5.4 mV (tt), 4.5 mV (ss_cold) and 6.3 mV (ff_hot) below the new one. After the wake precharge, vcm then sat about 7.6 mV low at every sampling instant of the levels bench, because the 1 uA divider needs several microseconds to pull the decoupler back. The header became two series devices of w=0.42 um and l=0.3 um, and the lower precharge resistor is now drawn 0.05 um longer than the upper one, which leaves the two levels within 0.5 mV at every corner.
