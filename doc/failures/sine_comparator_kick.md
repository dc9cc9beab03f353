# Comparator decisions in the converter err by up to 0.74 mV at ff_hot

The first clean-clone CI run with all four blocks extracted (commit 5dabb16) gave a transistor sine of 47.39 dB at ff_hot against 48.97 dB from the model on the same input, so model_sine_agreement read 1.58 dB against its 1.5 dB row. Before the comparator was re-centred and drawn, the same bench gave 48.95 dB at ff_hot.

## Cause

The codes of that run differ from the model's by one code at 17 of the 64 conversions, and never by more. Against the best straight line through the transistor codes, all nine misfits lie 0.07 to 0.4 LSB from a code edge. A run of the same deck with the summing nodes, clkc and cmp saved (commit 3edad80, ff_hot, 64 conversions) shows where that error arises. Of the 768 decisions, 53 go against the sign of the differential residue read 0.2 ns before the clock edge, for residues from -0.90 mV to +0.71 mV at the summing nodes, where one LSB is about 3.4 mV. The residue has settled by then, because it moves by 0.014 mV rms in the last 2 ns before the edge. The wrong decisions do not depend on the previous decision, and they occur for residues of both signs.

At each firing the summing nodes fall by about 160 mV in common mode within 0.5 ns, and by about 300 mV in all, as the 16 µm tail pulls the source of the 48/1.33 input pair down. The bottom plates of the ladders take a kick of about 38 mV through the ladder. The reference switches that hold them are a 5 µm PMOS to vref and a 0.5 µm NMOS to ground, so the P and N ladders see different impedances, and which ladder has which depends on the code. The offset bench at ff_hot first seemed to show the comparator's offset moving with the common mode on the extracted block (-0.56 mV at 0.90 V, -0.24 mV at 0.94 V and 0.00 mV at 0.98 V, against -0.14 mV on the schematic). That is a memory of the bench, which lets part of the kick leak through the 100 kOhm feed of its summing nodes between firings: a falling ramp reverses the sign of the figure, and with stiffly driven inputs both ramps read 0.03 mV (Wrong decisions from the input pair's kick). The model takes the comparator's offset from that bench, whose inputs are plain capacitors, so it sees none of the kick's conversion into a differential error.

Runs of the first 16 conversions at ff_hot, with 176 decisions each, separate the parts. Each is a copy of the sine bench's ff_hot run folder from the clean-clone CI run of commit 3edad80, with the transient cut to 16.26 µs and the named change made in the copy's netlist (the schematic rows put circuits/comparator.sp, changed as named, in place of the extracted comparator). The copies are not kept in the project.

| Variant | Wrong decisions | Largest residue decided wrongly |
|---|---|---|
| as drawn | 13 | 0.74 mV |
| bottom-plate wire loads of the N side set equal to the P side | 14 | 0.71 mV |
| bottom-plate wire loads all 3 fF, as before the floorplan | 12 | 0.70 mV |
| equal 24.3 fF on cmp and cmpb | 12 | 0.80 mV |
| vcm wire 30 fF, as before the floorplan | 11 | 1.17 mV |
| comparator as its schematic | 6 | 0.49 mV |
| schematic, tail 4/0.5 | 6 | 0.39 mV |
| schematic, clock buffer 1/2 | 7 | 0.26 mV |
| schematic, input pair 32/1.25 as before the re-centring | 1 | 0.09 mV |

The wire loads of the floorplan play no part. The first runs of this failure pointed at them, because the 64-conversion SNDR moves by more than a dB for a change of 0.2 % in the converter's gain (an ideal quantiser on the same 64 inputs gives 48.8 to 51.7 dB between gains of 0.990 and 1.010). The size and speed of the pair's kick set the error.

## Fix

The comparator was re-sized with a smaller pair (40/1.33, the least area that keeps the offset sigma in its budget), a smaller clock buffer and 1/0.5 reset devices, with its 16/0.5 tail kept (Wrong decisions from the input pair's kick, Comparator with a weak tail and Comparator with an 8 um tail misses its decision time at a crossing). In the same 16-conversion run at ff_hot the drawn block then makes 3 wrong decisions, none for a residue above 0.44 mV. `signoff sim signoff/fibsar.toml sine --corner ff_hot` on that block (commit 56e3cb0, before the floorplan followed its new outline) gives 49.27 dB against 48.97 dB from the model, a difference of 0.30 dB. The clean-clone CI run named in the datasheet gives the figures of every corner.
