# Analog current

The analog blocks draw 19.84 µA at 1 MS/s (levels bench) and tt with all four blocks extracted, against the project's goal of 16 µA (row supply_current_goal) and the specification's 100 µA (section With the drawn comparator). They drew 25.80 µA before cm_gen was cut. The cut of cm_gen brought its main divider from about 10 µA to about 1 µA, with 40 MIM units of decoupler in place of 16 and a precharge divider that keeps its own level match, and the comparator was then re-sized from the 13.4 µA that its re-centred form drew to 9.1 µA. Every figure on this page comes from transistors, with the blocks named in each table extracted from their layouts.

## Where the current goes

The split was measured with a zero-volt source (ammeter) on the supply pin of each block and on the vcm pin of fib_dac, in a copy of the levels deck and of circuits/fibsar_core.sp kept outside the project (build/cm/probe). Each current is averaged over the same seven whole conversion periods as supply_current, from the first to the last rising edge of valid. The sum of the blocks equals the levels bench's figure.

| Block | Supply | Before the cut | After the cut |
|---|---|---|---|
| cm_gen (divider, precharge and control) | vdd | 10.79 µA | 0.88 µA |
| comparator | vdd | 5.27 µA | 5.28 µA |
| fib_dac (reference-switch drivers and bit buffers) | vdd | 4.16 µA | 4.16 µA |
| fib_dac (reference switches) | vref | 4.08 µA | 4.07 µA |
| sampler (trk gate drivers) | vdd | 1.49 µA | 1.49 µA |
| Total | | 25.80 µA | 15.89 µA |

The column before the cut was run at commit 3af6eba with cm_gen and the comparator as schematics (build/cm/probe_tt), and the column after it at commit b273148 with cm_gen extracted (build/cm/z_probe_tt). Only cm_gen was cut. The comparator is being re-centred elsewhere, and the drivers of fib_dac and the sampler set the edges that the ladder weights and the tracking rows were signed off with, so they were left alone.

## With the drawn comparator

The comparator was re-centred and drawn after this itemisation (design review, finding B4), and then re-sized for current and for its kick on the summing nodes. The same ammeter copy of the levels deck, now with all four blocks extracted and the core's wire loads taken from the Floorplan, was run at tt on the merged core before the re-sizing (the circuits of commit 2283dee) and after it (commit e8c6407), with `signoff sim build/probe/probe.toml levels_probe --corner tt`.

| Block | Supply | Re-centred comparator | Re-sized comparator |
|---|---|---|---|
| cm_gen | vdd | 0.88 µA | 0.88 µA |
| comparator | vdd | 13.36 µA | 9.10 µA |
| fib_dac (reference-switch drivers and bit buffers) | vdd | 4.15 µA | 4.15 µA |
| fib_dac (reference switches) | vref | 4.23 µA | 4.22 µA |
| sampler (trk gate drivers) | vdd | 1.49 µA | 1.49 µA |
| Total | | 24.11 µA | 19.85 µA |

The re-centred comparator switched a 16 µm tail and four reset PMOS of 3 µm by 2 µm from a 4/8 clock buffer at every firing, twelve times a conversion. The re-sized one drives the same tail and four 1/0.5 reset PMOS from a 1.5/3 buffer, and its input pair is 40/1.33 in place of 48/1.33. An 8 µm tail saved another 0.7 µA (19.17 µA in all, commit fc41eda) but missed comp_decision at a crossing (failure note Comparator with an 8 um tail misses its decision time at a crossing). Most of what it still draws is the pair's channel charge, which forms when the tail turns on and returns to vdd through the drains at the reset, and the pair's area is set by the offset sigma (failure note Comparator current above its share of the goal). The goal of 16 µA is missed by 3.8 µA and stands in signoff/pending with its records in doc/supply_current_runs.

## Charge on vcm

The 26 reset switches take charge from vcm when they open at the sampling instant and give most of it back when they close at cycle 14.5. The ammeter on the vcm pin of fib_dac gave, for the fourth conversion of the levels deck at tt after the cut:

| Interval | Charge delivered by vcm |
|---|---|
| resets open (sampling instant to cycle 14.5) | 56.7 fC |
| resets closed (cycle 14.5 to the next sampling instant) | −49.1 fC |
| net, averaged over seven conversions | 3.5 fC per conversion (10.4 fC before the cut) |

The net charge is a few nA of average current, so it does not size the divider. What sizes it is the step that the returned charge leaves on vcm at the next sampling instant, which the divider must pull back within three cycles, and the level that the precharge leaves after a wake.

## vcm error

vcm_error_mv, printed by the levels and wake benches, is the worst distance over the run between vcm and its settled level at the sampling instants. A sampling instant is where rst falls through vdd/2, and the wake bench counts only those after the power-down release. Both are read 1 ns before that crossing, before the reset switches start to dump their charge. The settled level is the midpoint of the main divider's two ends (main_top and main_bottom) at the same moment, which is where the equal upper and lower legs hold vcm with no load. It follows the corner and the supply of the same run. Resistor mismatch between the two legs moves the real level away from that midpoint, so the figure is judged without mismatch: the levels bench's mismatch samples print it but no row reads it there.

The rows vcm_error_levels (back-to-back conversions) and vcm_error_wake (the first two conversions after a release) hold it within 10 mV at every corner.

## cm_gen

| Part | Size | Reason |
|---|---|---|
| Main divider | 16 res_high_po segments, w 0.35 µm, l 125 µm, 8 in each leg | about 1 µA at tt; equal segments interleaved with a dummy at each end |
| Header | two pfet_01v8 in series, w 0.42 µm, l 0.3 µm | about 1/300 of the precharge top switch's W/L, so the levels track over corners |
| Foot switch | nfet_01v8, w 0.42 µm, l 0.47 µm | about 1/300 of the precharge foot switch's W/L |
| Decoupler | 40 cap_mim_m3_1 units of 8 µm x 8 µm | holds the step of the returned charge within the 10 mV budget on the weak divider |
| Precharge divider | res_high_po w 1.41 µm, l 12 µm above and 12.05 µm below | unchanged current; the lower segment is 0.05 µm long on purpose for the level match |
| Precharge pass gate | nfet and pfet, w 1 µm | delays the top switch so that the opening kick is centred over corners |

A 2 µA divider with the old decoupler left vcm 10.4 mV off at a sampling instant, and the 40-unit decoupler brought a 1 µA divider to 3.3 mV on the schematic. A larger decoupler (64 units) did not lower the error further and slows the wake precharge at ss_cold. The precharge cannot be made stronger to finish its charge at ss_cold, because the kick of its switches grows with its current. The precharge level and the main level agree within 0.2 mV at every corner on the extracted block (build/cm/f_p_* and f_s_*).

## Figures

Single-corner runs of `signoff sim signoff/fibsar.toml BENCH --corner C` at commits e0160de and b273148, which hold the same circuits and layout (levels with `--samples 0`), cm_gen extracted. The run folders are build/cm/z_BENCH_C, and cm_settle comes from `signoff run signoff/cm_gen.toml`, which ended SIGNOFF PASS with no DRC error in KLayout or Magic and an LVS match.

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| supply_current (levels) | 15.91 µA | 14.26 µA | 17.83 µA | at most 16 µA at tt (goal), 100 µA (locked) |
| vcm_error_mv (levels) | +4.90 mV | −2.86 mV | +7.79 mV | at most 10 mV |
| code error (levels) | 0 LSB | 0 LSB | 0 LSB | at most 2 LSB |
| vcm_error_mv (wake) | +1.78 mV | −6.92 mV | +7.34 mV | at most 10 mV |
| wake code error, first code | 0 LSB, 1076.3 ns | 0 LSB, 1076.4 ns | 0 LSB, 1076.4 ns | at most 2 LSB, 1200 ns |
| idle code error, first code | 0 LSB, 877.9 ns | 0 LSB, 877.9 ns | 0 LSB, 877.7 ns | at most 2 LSB, 1200 ns |
| idle energy per woken conversion | 60.6 pJ | 46.4 pJ | 79.0 pJ | none |
| sleep current | | | 9.6 nA | at most 1 µA at ff_hot |
| cm_settle (extracted cm_gen alone) | 78.0 ns | 95.0 ns | 61.9 ns | at most 293 ns |

Other locked rows were run once at a single corner on the same circuits: the levels bench at tt with its five mismatch samples gave 0 LSB in every sample (build/cm/z_levels_mm_tt), the common-mode bench 1 LSB at ss_cold and at ff_hot (build/cm/z_cm_ss_cold, z_cm_ff_hot), and the reference bench 1 LSB at ss_cold (build/cm/z_ref_ss_cold). DRC and LVS of fib_dac and the sampler pass with the new primitive (`signoff run signoff/fib_dac.toml --only drc,lvs`, and the same for the sampler).

The wake error is the tightest margin. At ss_cold the precharge stops about 3.6 mV short of the level in its window, and the opening of its switches kicks vcm down at ss_cold and up at ff_hot, by a few mV that depend on the drawn wiring of pre_b and pre_buf.

## Attempts on supply_current_goal

| Record | Commit | Divider, decoupler | supply_current at tt | vcm_error_mv (levels, tt) |
|---|---|---|---|---|
| doc/supply_current_runs/attempt1.txt | not committed | 2 µA, 16 units | 16.82 µA | 10.45 mV |
| doc/supply_current_runs/attempt2.txt | not committed | 2 µA, 40 units | 16.78 µA | 5.50 mV |
| doc/supply_current_runs/attempt3.txt | fd3fa11 | 1 µA, 40 units | 15.89 µA | 7.59 mV |
| doc/supply_current_runs/attempt4.txt | 895c1fd | 1 µA, 64 units | 15.88 µA | 7.80 mV |
| doc/supply_current_runs/attempt5.txt | 4397a08 | 1 µA, 40 units, levels matched | 15.89 µA | 3.30 mV |
| doc/supply_current_runs/attempt6.txt | f66f860 | attempt 5 drawn, with the re-centred comparator drawn and the floorplan's wire loads | 24.11 µA | 4.72 mV |

Attempts 1 to 5 ran with cm_gen and the comparator as schematics, attempt 6 with all four blocks extracted. The extracted figure of the kept design is in the table above.

## Not run

The sine, model and agreement benches, the other corners of the common-mode and reference benches and the long idle records were not run on the cut cm_gen, and the configurations of fib_dac and the sampler were run for DRC and LVS only. Their GDS is unchanged by the new resistor primitive (the same polygons, compared shape by shape). The planted header fault was run once on a patched copy with its GDS rebuilt (build/cm/fault2_sleep_ff). The pages on idle sleep and the datasheet still give the figures of the 10 µA divider where they name no newer run.
