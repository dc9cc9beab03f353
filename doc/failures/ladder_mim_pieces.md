# MIM compensation pieces against a wiring parasitic

MIM pieces of w=1 and l=16.5 (odd coupling l=7.95), sized for the extracted node parasitic, gave a worst weight error of 0.033 LSB at tt but 0.248 LSB at ss_cold and 0.246 LSB at ff_hot, with worst signed sums of 1.24 and 1.30 LSB (ladder_extracted). The kit moves the MIM capacitance per area by 11.5 % and its edge by 0.095 um between the cap corners, so a 1 um wide piece moves by about 20 %, while the extracted wiring parasitic that it cancels stays fixed. The error at the extremes is then about 5 fF on every node.

The pieces are now met1 and met2 finger capacitors between the two nodes of each series capacitor, coupling and termination. They are wiring like the parasitic, so the extracted weights hold within 0.041 LSB and a worst signed sum of 0.137 LSB at every corner. They need no device in the schematic.
