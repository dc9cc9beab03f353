# Noise bench on the extracted comparator

comp_noise read the gm of the input devices by their instance names and checked its drain hold against the vds of one input device. Neither works on an extracted comparator, whose devices are renumbered and split into fingers, and the vds check failed at ff_hot even on the schematic once the tail was widened, because the vds is read inside the device's series resistance (1.1 mV against a 1 mV bound, with the node itself held exactly). The bench now copies the gate, source and drain voltages of each input device to a replica device of the same size through ideal sources and reads the replica's gm, which matched the device's own to the fourth digit on the schematic. The hold check requires the hold to carry current (about 290 uA at tt), which a hold on a node of its own could not.
