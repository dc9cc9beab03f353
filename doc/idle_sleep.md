# Idle sleep

Idle sleep lets the converter draw almost nothing between conversions without losing the common-mode level of its ladder. While the idle input of sar_ctrl is high, the logic raises doze once a conversion has ended (cycle 16, resets closed). The cm_gen divider then switches off at both ends, so vcm stays on its decoupler and on the ladder nodes, which the closed resets tie to it. The next start wakes the core on the clock edge that reads it, with one cycle of precharge during tracking, and the conversion runs as usual.

Only cm_gen has a doze input. At cycle 16 the logic already holds every other block at the levels that power-down gives it: trk and rst high, clkc low and every up and dn bit low. The comparator sits in reset, the reference switches hold mid-scale and the sampler tracks, and none of them draws a static current there. The doze current at ff_hot is 6.4 nA, against 14.2 nA in power-down (sleep bench), where vcm sits at vss.

## cm_gen states

The header gate is the buffered OR of pd and doze. The foot switch of the main divider is driven from the inverse of doze alone, so it stays on in power-down, where vcm must fall to vss as before, and opens in doze.

| pd | doze | pre | Header | Foot switch | Precharge divider | vcm |
|---|---|---|---|---|---|---|
| 1 | 0 | 0 | off | on | off | falls to vss through the lower leg |
| 0 | 1 | 0 | off | off | off | held on the decoupler and the ladder |
| 0 | 0 | 0 | on | on | off | main divider, about 1 µA at tt |
| 0 | 0 | 1 | on | on | on | precharge divider in parallel, about 300 times the current |

The logic never raises doze in power-down. Each main switch has about 1/300 of the W/L of its precharge counterpart, so both dividers see similar drops. The lower precharge resistor is drawn 0.05 µm longer than the upper one to cancel what remains, and the two levels agree within 0.5 mV at every corner on the schematic. The sizes and the figures of the drawn block are given in Analog current, section cm_gen. The holding and discharged comparison and the wake without precharge below were made before the divider was cut from 10 µA to 1 µA. The drift, current and record figures were run again on the drawn core.

| Corner | Divider level (cm_settle) | Precharge level less main level |
|---|---|---|
| tt | 0.8859 V | −0.12 mV |
| ss_cold | 0.7940 V | +0.54 mV |
| ff_hot | 0.9758 V | −0.29 mV |

## Wake

The start is read on a rising clock edge (go). doze falls and pre rises at go, the resets open at go + 93.75 ns (the sampling instant) and the code is valid at go + 875 ns. The idle bench raises start 1.5 ns before the edge that reads it, and gives 877.9 ns from that start edge to a correct code at every corner, against the project's 1200 ns row. A start that is not aligned to the clock adds up to one cycle, 940.4 ns at most.

## Holding vcm

Whether holding vcm shortens the wake was decided from the idle bench, run once from the held state and once with vcm and the ladder at vss, which is where doze would leave them without the foot switch after any idle longer than a few microseconds. The table gives vcm at the first sampling instant against the divider level of the same corner.

| Corner | Held (0.490 vdd − 2 mV) | Discharged (0 V) |
|---|---|---|
| tt | −3.0 mV | −19.8 mV |
| ss_cold | −4.1 mV | −38.0 mV |
| ff_hot | −0.6 mV | −6.9 mV |

Both give the correct code (0 LSB) at every corner, because vcm only moves the common mode of the summing nodes. vcm must lie within 10 mV of its divider level at every sampling instant, and the discharged case misses that by a factor of two to four at tt and ss_cold, where one cycle of precharge recovers only 95 to 98 % of the whole level. The foot switch is therefore kept. With vcm held, the error at the sampling instant is set by the precharge itself. The precharge opens about 31 ns before the resets do and leaves vcm about 3 mV low, whatever the held level was within a few mV.

## Held state after the longest idle

The longest idle is 100 µs, one conversion period at 10 kS/s, the lowest rate stated here. idle_leak holds the core in doze with no clock and measures how fast vcm and the two summing nodes move.

| Corner | vcm drift rate | vcm drift over 100 µs | P against N over 100 µs |
|---|---|---|---|
| tt | −0.0040 mV/µs | −0.40 mV | under 0.01 mV |
| ss_cold | −0.0025 mV/µs | −0.25 mV | under 0.01 mV |
| ff_hot | −0.112 mV/µs | −11.2 mV | under 0.01 mV |

With the former 10 µA divider the ff_hot drift was −2.0 mV over 100 µs. With the cut cm_gen and its 40-unit decoupler it is about five times that, a net leakage of roughly 1 nA out of vcm at ff_hot. Which device carries it was not measured. The summing nodes follow vcm through the closed resets, so no differential error builds up. A second, opposite term comes from the end of the conversion. The resets close at cycle 14.5 and return the charge that they took at the sampling instant, so vcm enters doze slightly above the divider level and creeps up by about 1.3 mV over the following 9 µs (100 kS/s record at tt).

The held state therefore lies between 11.2 mV below and a few mV above the divider level after 100 µs. The idle bench starts from 0.490 vdd − 11.5 mV, which is below the lowest of these at every corner. The cycle of precharge restores vcm from there, and vcm at the sampling instant is the same within 0.3 mV as from the former start of 0.490 vdd − 2 mV (idle bench at ff_hot with `--at drift=0.002` and `--at drift=0.0115`).

## Current and energy

The idle bench gives the doze current before the start and the charge drawn from vdd and from vref over the 16 cycles of the woken conversion. The average current at a rate f below 1 MS/s is f times that charge plus the doze current over the rest of the period. Back-to-back conversions at exactly 1 MS/s never doze and never fire the wake precharge, so that rate is taken from the levels bench instead.

| Corner | Doze current | Charge, vdd | Charge, vref | Energy per woken conversion | 100 kS/s | 10 kS/s | 1 MS/s back to back (levels) |
|---|---|---|---|---|---|---|---|
| tt | 0.47 nA | 34.8 pC | 4.18 pC | 67.6 pJ | 3.89 µA | 0.390 µA | 19.84 µA |
| ss_cold | 0.39 nA | 28.7 pC | 4.59 pC | 52.0 pJ | 3.33 µA | 0.333 µA | 17.74 µA |
| ff_hot | 6.65 nA | 41.9 pC | 3.79 pC | 87.5 pJ | 4.57 µA | 0.463 µA | 22.05 µA |

The real low-rate records run the whole converter through every doze, from a power-down release, with a wake for each conversion at an input of −90 LSB.

| Record | Corner | Codes | Last start to code | Average current | Computed from idle | Doze before the last start | vcm over that doze | CPU time |
|---|---|---|---|---|---|---|---|---|
| 100 kS/s | tt | 3, all 0 LSB | 877.9 ns | 3.886 µA | 3.894 µA | 9.0 µs | +1.33 mV | 127 s |
| 10 kS/s | tt | 2, all 0 LSB | 877.9 ns | 0.3894 µA | 0.3899 µA | 99.0 µs | +1.22 mV | 508 s |
| 10 kS/s | ff_hot | 2, all 0 LSB | 877.9 ns | 0.4624 µA | 0.4633 µA | 99.0 µs | −9.27 mV | 498 s |

The records agree with the currents computed from the idle bench within 0.2 %. Over a doze, vcm rises at tt as the charge returned by the resets settles, and at ff_hot the leakage takes it down by about 9 mV in 100 µs, from which the cycle of precharge still gives a correct code. No record failed. The 100 kS/s records at ss_cold and ff_hot and the 10 kS/s record at ss_cold were not run again on the drawn core.

![Average current against sample rate](plots/idle_current.png)

The plot is made by doc/idle_plot.py from the runs of make idle-records. Its lines are the idle bench's figures at each corner, and its points are the records and the levels bench at the same corners.

## Wake precharge

This study was made with the former 10 µA divider and the comparator and cm_gen as schematics, and was not run again. Of the 44.4 pC that a woken conversion then drew at tt, about 18.6 pC was the cycle of precharge, whose divider carries about 300 µA. With vcm held it buys little. A copy of the idle bench was run outside the project with pre held low through the wake, from the held state of that time (2 mV below 0.490 vdd).

| Corner | vcm at the sampling instant | Energy per woken conversion | 10 kS/s |
|---|---|---|---|
| tt | −4.9 mV | 43.9 pJ | 0.258 µA |
| ss_cold | −1.9 mV | 34.6 pJ | 0.226 µA |
| ff_hot | −5.9 mV | 57.2 pJ | 0.310 µA |

The codes stayed correct and vcm stayed within 10 mV, and the low-rate current fell by about 40 %. Without the precharge, the error at the sampling instant is about four fifths of the held error, so this holds only while the drift stays well under 10 mV, which the 11.2 mV drift of the cut cm_gen at ff_hot no longer does. Skipping the precharge on a wake from doze is a change to sar_ctrl, which this work does not make.

## Benches and runs

| Bench | Where it runs | What it gives |
|---|---|---|
| idle | CI, every corner (signoff/fibsar.toml) | idle_code (code error, at most 2 LSB) and idle_first_code (start edge to a correct code, at most 1200 ns), doze current, charge and energy per woken conversion, average current at 1 MS/s, 100 kS/s and 10 kS/s with a wake for each conversion |
| idle_leak | make idle-records, every corner | drift of vcm and the summing nodes in doze, doze current |
| idle_100k | make idle-records, IDLE_CORNERS (tt by default) | three conversions 10 µs apart |
| idle_10k | make idle-records, IDLE_CORNERS | two conversions 100 µs apart |

The idle bench starts the transient in doze. Its .ic sets vcm and both summing nodes to the held level and the comparator latch to a decision. The logic is cleared through its own pd input, which the core does not see, and counts out its precharge while the bench holds doze, trk and rst high and pre low at the core. Once the logic dozes by itself (at 260 ns) the hold is released at 290 ns, and the measurement checks that doze stays high over the 150 ns before the start. Every figure above comes from transistors.

The figures of this page were made at commit e8c6407 and its documentation successors, which hold the same circuits, by `make idle-records` (idle and idle_leak at every corner, levels and the two records at tt) and by `signoff sim tools/idle_records.toml idle_10k --corner ff_hot --out build/idle_records/rates_ff`, with all four blocks extracted. The runs are kept in build/idle_records. The 1 MS/s currents at ss_cold and ff_hot come from the levels runs of the clean-clone CI run of commit 88edcf9. The CPU times are ngspice's analysis times, with two to five runs in parallel on a shared machine. The discharged case and the wake without precharge were run once, before cm_gen and the comparator were drawn, on the idle bench with `--at held=0` and as an edited copy of its deck with pre held low, both outside every target. The leakage beyond 100 µs was not run.
