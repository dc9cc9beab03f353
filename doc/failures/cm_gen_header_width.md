# Wider header and the precharge level match

The first drawn header devices (w=0.42 um) gave an n-well too narrow for the kit's rules, and a header of two w=0.55 um, l=0.4 um devices was tried in their place on the schematic. Its drop moved differently over the corners from that of the precharge top switch, and the precharge level then lay 0.74 mV above the main level at ss_cold and 0.76 mV below it at ff_hot, outside the 0.6 mV match. The header went back to w=0.42 um, l=0.3 um, and the layout script draws a taller n-well around those devices instead.
