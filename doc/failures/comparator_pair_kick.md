# Wrong decisions from the input pair's kick

The drawn comparator with the 48/1.33 input pair decided against the settled residue 13 times in the first 16 conversions of the ff_hot sine, for residues up to 0.74 mV. The probed converter shows the cause. When the tail turns on, the channel charge of the input pair pulls both summing nodes down by about 160 mV within 0.3 ns, before the drains start to integrate. The P and N sides of the ladder do not present the same load at every code, so a few per mil of that dip appear as a differential step. In one case a settled residue of -0.39 mV became +0.07 mV at the gates, and the comparator then decided correctly on what it saw.

The dip grows with the gate area of the pair, so the pair is now 40/1.33 (53 um2), the smallest area that keeps the offset sigma within its budget. A narrower 32/1.7 pair of the same area integrated more slowly and doubled the wrong decisions, so the area is reached with width. The drawn comparator now makes 3 to 8 wrong decisions in the same run, none above 0.44 mV, and the transistor sine at ff_hot agrees with the model.

The dependence of the ramp offset on the input common mode, first read as a layout imbalance, is a memory of the offset bench. Its summing nodes leak part of the kick through their 100 kohm feed between firings. Ramping down instead of up reverses the sign of the figure (-0.56 mV and +0.46 mV at 0.90 V for the former drawn comparator), and with the inputs driven stiffly both ramps read 0.03 mV.
