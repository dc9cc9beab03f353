# Comparator with a weak tail

A first low-current sizing gave the comparator a 4/0.5 tail behind a 1/2 clock buffer, with the former 32/1.25 input pair and 1/0.5 reset PMOS. In the first 16 conversions of the ff_hot sine the schematic then decided against the settled residue 22 times, for residues up to 1.74 mV. The probed nodes showed the drains splitting the right way by about 7 mV at the end of integration, and the latch then regenerating the other way. With the tail back at 16/0.5 and everything else unchanged, the same run gave 4 wrong decisions up to 0.34 mV. An 8/0.5 tail on the drawn block gave 8 wrong decisions up to 0.31 mV and saved about half a microampere, but it took 10.18 ns to decide at the ss_cold crossing with low R and C (make crossings), over the 10 ns of comp_decision. The drawn block therefore keeps the 16/0.5 tail, which gives 9.79 ns there and 8.11 ns at ss_cold.
