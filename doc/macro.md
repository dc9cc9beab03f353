# Macro

fibsar is one cell, drawn by layout/fibsar.py: the drawn core fibsar_core and the logic's routed GDS from the stock OpenROAD flow, abutted at the logic's top edge. The flow gives the logic a flat die of 195.04 um by 55.08 um under the right part of fib_dac, and places each of the logic's pins that face the core on its met2 track under the core's own pin, from the file that layout/fibsar_core.py writes (build/gds/logic_pins.tcl, read as the flow's IO_CONSTRAINTS). The other pins of the logic go to its bottom edge, which is the macro's bottom edge. `make macro` runs the flow into build/macro_flow, writes the logic's netlist for LVS (flow/netlist.tcl, OpenROAD's write_cdl with the fill and tap cells), draws build/gds/fibsar.gds and writes the LEF build/lef/fibsar.lef with Magic (layout/lef.tcl). None of these built files is committed.

![fibsar layout](../layout/fibsar.png)

## Pins

Every pin lies on the boundary and is labelled with its net's name on one metal.

| Pin | Metal | Edge | Description |
|---|---|---|---|
| vdda | met4 | bottom, left bus | 1.8 V supply of the analog blocks |
| vccd | met5 | right | 1.8 V supply of the logic |
| vss | met4 | bottom, left bus | ground of both; the logic's ground stripe joins the vss bus by its own met5 strap |
| vref | met4 | bottom, left bus | 1.2 V reference |
| vinp, vinn | met2 | left | differential input, straight from the sampler |
| pd | met3 | left | power-down; it joins the core's pd route to cm_gen and the logic |
| clk, start, idle | met2 | bottom | clock and controls of the logic |
| data[7:0], valid, raw[11:0] | met2 | bottom | outputs of the logic |

The flow draws the logic's pins on the pin purpose only, which Magic's extraction does not take as metal, so layout/fibsar.py draws each of them again as metal in place. That joins the core's pins to the logic's routes where they abut.

## Checks

signoff/fibsar_macro.toml is of kind analog and holds the macro alone. Its DRC runs the kit's KLayout deck and Magic's full rules, its LVS matches the flat layout against circuits/fibsar.sp (the core's four leaf instances and the logic's routed netlist), and its LEF check reads build/lef/fibsar.lef.

Magic's full rules flag licon.8a inside the kit's own layout of sky130_fd_sc_hd__buf_16 and sky130_fd_sc_hd__a2111oi_0, which the flow had placed, so the flow does not use these two cells (flow/config.mk, failure note Kit cells flagged by Magic in the macro).

The rows' values come from `bash .ci/run` on a clean clone of commit 364b45d on 8 cores.

| Row | Limit | Value | Corner | Source |
|---|---|---|---|---|
| logic_leakage_ratio | 0.67 to 1.5 | 0.046, missed and pending | ff, 1.95 V, 100 C | extracted macro against the Liberty |
| logic_leakage, reported | none | 0.121 uA | ff, 1.95 V, 100 C | extracted macro |
| macro_pd_current, reported | none | 0.330 uA (vccd 0.324 uA, vdda 0.0061 uA, vref 0.0002 uA) | ff_hot | extracted macro |
| macro_outline, project row | 120000 um2 | 134528 um2, missed and pending | | layout |

The power-down bench (benches/macro_sleep.sp) runs the clock at 16 MHz with pd high and averages the three supplies' currents over four clock periods, from 200 ns to 450 ns. Nearly all of it is the logic's, where the power gate's clock pin and the clk net still switch.

The leakage bench (benches/macro_leakage.sp) holds pd high and clk low, feeds vdda, vccd and vref each through its own source resistance, and averages vccd's current over the last 100 ns of 300 ns. tools/leakage.py sums the kit Liberty's cell_leakage_power over every cell of the same routed netlist at the Liberty's own conditions (sky130_fd_sc_hd__ff_100C_1v95, 2.61 uA), because the kit has no fast 85 C library. The ratio misses its window by a factor of 14, and the kit itself accounts for it: a single sky130_fd_sc_hd__inv_1 from the kit's SPICE netlist, run in ngspice with the kit's combined ff models at 100 C and 1.95 V, draws 0.29 nA over its two input states, where the Liberty gives 7.8 nA. The Liberty's leakage is about 25 times what the transistors draw, so the logic's leakage in the Power section of the datasheet is stated from both, and the row stands in signoff/pending.

Two attempts on the outline were drawn and checked but not kept, each recorded in doc/outline_runs with its diff and commands. A logic die of 43.52 um in place of 55.08 um, with the channel's empty tracks beside clkc and cmp taken out, gave 130180 um2, with the flow still free of violations and the logic's power down to 52.82 uW. A supply bus of narrower lines and the side channel at one pitch as well gave 128300 um2. Both pass DRC, LVS and the LEF check, and both are still over the row. They also bring clkc and cmp to one pitch from their shields, which would raise the loads that comp_decision holds with. What is left is set by the blocks: fib_dac with its half-empty switch rows, the 69 um band of the comparator and cm_gen, and the channel of routes under fib_dac.

## Conversion with the logic as transistors

`make macro-conversion` runs benches/macro_wake.sp on the macro's flat extraction at tt: the wake bench's release at 310 ns, start seen at 510 ns and an input of +102 LSB, with the logic as its transistors from the routed layout in place of its RTL. The run on the tree of commit 364b45d (`make macro-conversion`, 7.3 minutes of wall time, 408 s of ngspice analysis on one thread, outside CI) gave a first code of 230 against an ideal 230, 1076.5 ns after release, where the same conversion with the RTL in the wake bench gives 230 at 1076.4 ns. The 0.1 ns is the routed logic's own delay from the clock edge to valid. The run is not a CI row because of its CPU time, which is about 20 times that of the wake bench's conversion with the RTL.

## Behavioural model

model/fibsar.sv is the view for a system simulation (Behavioural SystemVerilog model).
