# Model sine read at the nominal sampling instants

The first model_sine bench gave the model the input of the sine deck at its nominal sampling instants (416.25 ns plus whole microseconds). The model read 50.32 dB at tt against 49.12 dB for the transistors, a difference of 1.20 dB, and 21 of the 64 codes were one apart. The transistors sample about 1.4 ns later (ff_hot run), after the clock's input bridge, the logic's output bridge and the rst edge, and near the zero crossings the input moves by up to 0.37 LSB per ns. The codes of 64 conversions then carry a different quantisation pattern, which moves the SNDR by about 1 dB even though a fixed delay costs no SNDR. The bench now saves rst and the source inputs and reads the input where rst falls through vdd/2, as the levels measurement does. The difference then read 0.05 dB at tt, 0.22 dB at ss_cold and 0.08 dB at ff_hot, with the codes that still differ lying within 0.1 LSB of a code edge.
