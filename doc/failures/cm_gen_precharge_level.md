# Precharge level above the main divider

The precharge divider first settled 2.1 to 2.4 mV above the main divider, because its top switch passes slightly more current per um than the header and its foot switch has no counterpart in the main divider. The lower precharge resistor is now drawn at 11.85 um in place of 12 um, which leaves under 0.6 mV at every corner.
