# Noise bench stops at its first time step

The comp_noise deck stopped at the first step of its transient ("timestep too small", at about 0.2 ps, on node vdd) at the ss_hot crossing with the re-sized comparator, and on the 48/1.33 comparator with the pair fault planted. It ran when the gamma device was left out, and when the two drain holds had no inductor. The holds were 1 GH inductors behind 1 POhm, which only the .noise analysis needs, and at a first step of a fraction of a picosecond their companion model makes the matrix so badly scaled that the step is refused.

The inductors are now 1 nH in the transient and are altered to 1 GH before the operating point of the .noise analysis. At tt, ss_cold and ff_hot the bench gives the same figures as before to the last printed digit (0.15005 mV, 0.10579 mV and 0.18771 mV), and at ss_hot it gives 0.164 mV.
