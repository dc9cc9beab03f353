# Noise probe behind the summing capacitor

The first .noise run at the mid-window point kept the 100 kohm feed and the 2.3-unit summing capacitor in front of the probe, and read 0.267 mV at tt, 2.3 times the integration-window estimate of that time (0.115 mV, with gamma = 0.8). Above about 1 MHz the probe voltage divided between the summing capacitor and the gate and Miller capacitance of the input device, so the gate-source voltage was 0.17 of the probe at 10 MHz against 0.70 with a stiff feed, and the density was referred through that divider. The residue is a static input, so the feed resistors now drop to 1 mohm for the small-signal runs and the same point reads 0.162 mV.
