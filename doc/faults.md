# Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project, with a [[fault]] entry that names the check that must fail. The patches are slips that a designer could make, and none is a switch in the product.

| Fault | Patch | Configuration | Caught by |
|---|---|---|---|
| the series capacitor from e1 to e2, next to the even ladder output, drawn as 1 u | ladder_series_one_unit.patch (layout/fib_dac.py, GDS rebuilt) | signoff/fib_dac.toml | lvs |
| the cm_gen divider header driven from the inverted sleep signal (pd or doze), in the schematic and the layout alike, so LVS still matches | cm_gen_header_polarity.patch (circuits/cm_gen.sp and layout/cm_gen.py, cm_gen's and fibsar_core's GDS rebuilt) | signoff/fibsar.toml | sleep_current at ff_hot on the drawn core's flat extraction (1.31 uA against 1 uA in a run of the patched copy of commit da9b1d5's tree) |
| the comparator input pair drawn at a tenth of its width | comparator_pair_tenth.patch (circuits/comparator.sp and layout/comparator.py, the comparator's and fibsar_core's GDS rebuilt) | signoff/fibsar.toml | comp_offset (0.54 to 2.89 mV over the 5 samples of the extracted comparator with its guard ring, 3 of them over 1.56 mV, in a run of the patched copy, with LVS matching) |
| the adder constant 60 written as 59 | adder_constant.patch | signoff/fibsar.toml | logic_bench (6136 failures in a run of the patched copy) |

## Comparator fault in the model

Before the comparator was re-centred and drawn, `signoff sim signoff/fibsar.toml model --corner tt` on a copy with comparator_pair_tenth.patch applied gave a model SNDR of 49.06 dB, against 49.46 dB without it. On the drawn and re-sized comparator (40/1.33 pair, 16/0.5 tail) the same run, on a clone of commit e8c6407 with the patch applied and the GDS rebuilt, gives 49.28 dB, against 49.45 dB from `make records` on the same circuits, so the fault moves model.sndr_db by 0.17 dB. The narrow pair raises the noise from 0.15 mV to 0.36 mV and moves the systematic offset from 0.01 mV to -0.09 mV, and it loads the summing nodes less, so the summing-node gain rises from 0.41 to 0.51. A corner run carries no mismatch, so the model sees only the systematic part of the offset, and the fault stays far above the 44 dB row. The fault is caught by comp_offset, whose 5 mismatch samples see the offset that the narrow pair draws.

The first attempt at this record, on the 48/1.33 pair, gave no SNDR. The comp_noise deck then carried the input device's size in its gamma device and its replicas, and with the narrow comparator its transient stopped at its first step (timestep too small). It ran once the gamma device had the pair's own size, and the cause was later found in the 1 GH drain holds (failure note Noise bench stops at its first time step). The deck now holds the size in one .param line, which `python3 model/parameters.py comp_noise` and the model's block run fill from the schematic's input devices, so the bench follows any change of the pair.
