# Precharge level after the foot switch

The foot switch that holds vcm in doze was added to the main divider at 1/30 of the precharge foot, and the lower precharge resistor was first returned to the 12 um of its upper one. The precharge divider then settled 1.8 to 2.3 mV above the main divider, because its top switch still carries more current per um than the header. The lower precharge resistor is now drawn at 11.94 um, which leaves 0.54 mV at worst (ss_cold) and keeps cm_settle within 67 ns.
