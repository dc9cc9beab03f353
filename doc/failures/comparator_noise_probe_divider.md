# Noise probe behind the summing capacitor

The first .noise run at the mid-window point kept the 100 kohm feed and the 2.3-unit summing capacitor in front of the probe, and read 0.267 mV at tt against 0.115 mV from the integration window. Above about 1 MHz the probe voltage divided between the summing capacitor and the gate and Miller capacitance of the input device, so only 0.17 of it reached the gate at 10 MHz and the density was referred through that divider. The residue is a static input, so the feed resistors now drop to 1 mohm for the small-signal runs, the probe drives the gate fully, and the same point reads 0.162 mV.
