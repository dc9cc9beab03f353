# fibsar

fibsar is an 8-bit, 1 MS/s differential SAR ADC in SKY130 for the baseband of a duty-cycled radio receiver. Its DAC is a capacitive Fibonacci-weighted ladder in cap_mim_m3_1: an odd-term C-C ladder with C termination and an even-term ladder with C||C termination, summed on the comparator input. The DAC draws no static current and needs no bias, so the converter gives a correct first code 1076.4 ns after power-down release. Between conversions it can doze in idle sleep and give a correct code 877.9 ns after the next start. Twelve comparisons with Fibonacci step weights (144 down to 1, in half-LSB units) give every step a correctable range, and a digital adder removes early decision errors.

![fibsar macro layout](layout/fibsar.png)

The macro (layout/fibsar.py, `make macro`) is 345.5 um by 389.4 um: fib_dac in the middle, the comparator and cm_gen above it, the sampler and the routed logic below, and the supply bus and the shielded routes of clkc, cmp, pd, pre and doze up its left edge.

```
                 vref 1.2 V                     vdda
                     |                           |
 vinp --+     +------+------+   topp, topn  +----+-------+
        +---->| fib_dac     |-------------->| comparator |--- cmp ---+
 vinn --+     | two ladders |               | StrongARM, |           |
        |     | per side    |               | NAND SR    |           |
        |     +--+------+---+               +-----+------+           |         vccd
        |   bp   |      | vcm                     | clkc             |          |
   +----+----+   |  +---+----+           +--------+----------------+ |
   | sampler |---+  | cm_gen |<-- pd --->| sar_ctrl (SystemVerilog) |<+
   | 16 TGs  |      +--------+   doze    | sequencer, SAR, adder    |<-- clk, start, idle
   +---------+                           +--------------------------+--> data[7:0], valid, raw[11:0]
                                              trk, rst, up, dn, pre
```

| Pin | Direction | Description |
|---|---|---|
| vdda, vccd, vss | supply | 1.8 V supply of the analog blocks, 1.8 V supply of the logic, one ground |
| vref | supply | 1.2 V reference of the DAC switches |
| vinp, vinn | input | differential input, full scale ±1.2 V, common mode 0.5 V to 0.7 V |
| clk | input | 16 MHz clock, one conversion every 16 cycles |
| pd | input | power-down, active high, released asynchronously (datasheet, section Power-down and wake) |
| start, idle | input | starts a conversion; idle sleep between conversions |
| data[7:0], valid | output | the code, and a one-cycle strobe when it is new |
| raw[11:0] | output | the twelve decisions, step 1 in bit 11 |

The datasheet's Pins section gives the core's own ports, and doc/macro.md the macro's pins with their metals and edges.

## Results

Figures from `bash .ci/run` on a clean clone of commit 364b45d with an empty HOME, which ran `signoff run` on every configuration in signoff/ in 22.0 minutes of wall time on 8 cores, and with the same figures in 44.7 minutes on two cores (CPU times, doc/cpu_times.md). fib_dac, the sampler, the comparator, cm_gen and the drawn core fibsar_core ended SIGNOFF PASS, with no DRC error in KLayout or Magic and an LVS match in netgen. signoff/fibsar.toml ended SIGNOFF OPEN, because the rows that it misses (the project's logic_power and supply_current_goal) stand in signoff/pending, while every row of the specification is met. signoff/fibsar_macro.toml, the macro with no DRC error, an LVS match of the core and the routed logic together and its LEF checked, ended SIGNOFF OPEN on its leakage ratio and its outline, both in signoff/pending (doc/macro.md). Extracted layout in the From column means a converter bench on the flat extraction of the drawn core, or a block bench on the block's own extraction, with the logic running as its RTL in Icarus. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C).

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| Code error over 8 DC levels, typical (function_typical) | 2 LSB | 0 LSB | tt | extracted layout |
| Code error over 8 DC levels (dc_levels) | 2 LSB | 0 LSB | every corner | extracted layout |
| Code error over 8 DC levels, 5 mismatch samples (dc_levels_mismatch) | 2 LSB | 1 LSB | tt, sample 5 | extracted layout |
| Code error of the first conversion after release (wake_code) | 2 LSB | 0 LSB | every corner | extracted layout |
| Release to first correct code (wake_time, stretch 1100 ns) | 1200 ns | 1076.4 ns | every corner | extracted layout |
| Extracted ladder weight error, comparator load (ladder_weights) | 0.4 LSB | 0.0494 LSB | ss_cold | extracted layout |
| Model SNDR near Nyquist (sndr, stretch 47 dB) | 44 dB | 49.35 dB | ff_hot | model |
| Model against transistors on the 8 levels (model_agreement) | 0.5 LSB | 0 LSB | every corner | model and mixed |
| Supply plus reference current at 1 MS/s (supply_current) | 100 uA | 20.73 uA | tt | extracted layout |
| Power-down current of the analog blocks (sleep_current) | 1 uA | 0.009655 uA | ff_hot | extracted layout |
| Logic bench failures (logic_bench) | 0 | 0 |  | RTL in Icarus |
| Unknown outputs after reset (logic_reset) | 0 | 0 |  | RTL in Icarus |
| Routing violations (flow_violations) | 0 | 0 |  | stock OpenROAD flow |
| Worst slack, slow and fast, 5 % derate (flow_slack_slow, flow_slack_fast) | 0 ns | 0.157 ns and 0.119 ns |  | stock OpenROAD flow |
| Logic leakage, reported (logic_leakage) | none | 2.631 uA | ff_100C_1v95 | cell library |
| Comparator decision time, 0.1 LSB input, drawn output and clock loads (comp_decision) | 10 ns | 9.003 ns | ss_cold | extracted layout |
| Comparator offset, worst of 5 mismatch samples (comp_offset) | 1.56 mV | 1.193 mV | tt | extracted layout |
| Comparator input noise, estimated from .noise (comp_noise) | 0.6 mV | 0.1877 mV | ff_hot | extracted layout |
| .noise over integration-window noise estimate (comp_noise_ratio) | 0.5 to 2 | 0.817 to 0.842 | every corner | extracted layout |
| Weight error, one-unit load (dac_weight_error) | 0.15 LSB | 0.03323 LSB | ff_hot | extracted layout |
| Worst signed sum of weight errors (dac_weight_sum) | 0.5 LSB | 0.1429 LSB | ff_hot | extracted layout |
| Summing-node hold droop over 750 ns (dac_droop) | 0.2 LSB | 0.0002398 LSB | ff_hot | extracted layout |
| vcm within 20 mV after release (cm_settle) | 293 ns | 94.74 ns | ss_cold | extracted layout |
| Sampler tracking error near Nyquist, drawn route loads (sampler_tracking) | 0.1 LSB | 0.07376 LSB | ss_cold | extracted layout |
| SNDR of a full-scale sine near Nyquist, transistors, four segments of 16 conversions (sine_sndr) | 44 dB | 49.03 dB | ss_cold | extracted layout |
| Model against transistor sine SNDR (model_sine_agreement) | 1.5 dB | 0.3129 dB | ff_hot | model and extracted layout |
| Current goal, analog blocks at 1 MS/s, project row (supply_current_goal) | 16 uA | 20.73 uA, missed and pending | tt | extracted layout |
| vcm at the sampling instants, back to back, project row (vcm_error_levels) | 10 mV | 7.475 mV | ff_hot | extracted layout |
| vcm at the sampling instants after release, project row (vcm_error_wake) | 10 mV | 8.253 mV | ss_cold | extracted layout |
| Comparator offset of its own layout (comparator:layout_offset) | 0.2 mV | 0.0516 mV | ss_cold | extracted layout |
| Power-down current of the drawn core alone (fibsar_core:pd_current) | 1 uA | 0.009655 uA | ff_hot | extracted layout |
| Logic's vccd current in power-down over the Liberty's leakage, macro row (fibsar_macro:logic_leakage_ratio) | 0.67 to 1.5 | 0.046, missed and pending | ff, 1.95 V, 100 C | extracted macro |
| Whole IP in power-down with clk running, reported (fibsar_macro:macro_pd_current) | none | 0.3305 uA | ff_hot | extracted macro |
| Macro outline, project row (fibsar_macro:macro_outline) | 120000 um2 | 134528 um2, missed and pending | | layout |
| cm_gen settling alone (cm_gen:cm_settle) | 293 ns | 94.74 ns | ss_cold | extracted layout |
| Logic power at 1 MS/s, gate-level activity, flat die, drawn port loads, project row (logic_power) | 30 uW | 55.7 uW, missed and pending | tt Liberty | routed netlist |
| Logic power in power-down, project row (logic_sleep_power) | 1 uW | 0.4131 uW | tt Liberty | routed netlist |
| Logic power in idle sleep, reported (logic_idle_power) | none | 7.022 uW | tt Liberty | routed netlist |
| Pins annotated by the activity, project row (logic_activity_annotated) | 90 % | 100 % | tt Liberty | routed netlist |
| Code error at input common modes of 0.5 V and 0.7 V, project row (common_mode_code) | 2 LSB | 1 LSB | every corner | extracted layout |
| Code error with vref through 1 kOhm, project row (reference_code) | 2 LSB | 1 LSB | every corner | extracted layout |
| vref charge per conversion, reported (reference_charge) | none | 4.18 to 4.88 pC | every corner | extracted layout |
| Code error after the longest idle, project row (idle_code) | 2 LSB | 0 LSB | every corner | extracted layout |
| Start to first correct code in idle sleep, project row (idle_first_code) | 1200 ns | 877.9 ns | every corner | extracted layout |

The eight codes at every corner are 8, 42, 76, 110, 145, 179, 213 and 247, equal to round(Vdiff / LSB) + 128 for the levels -120, -86, -52, -18, 17, 51, 85 and 119 LSB. In the fifth mismatch sample two of them read one code higher (180 and 248). The comparator noise is an estimate from .noise at the mid-integration point of a decision, because ngspice has no periodic noise analysis and its devices are silent in transient. The four planted faults (doc/faults.md) are caught in the same run. The comparator offset sigma is 0.636 mV over 30 mismatch samples of the extracted comparator (doc/mismatch.md, a run made before the guard ring changed the order of the comparator's extracted devices and with it the fixed-seed draws), within the plan's budget of 0.8 mV, and every one of those samples holds the 1.56 mV line of comp_offset. At 1 MS/s and tt the whole IP draws 51.7 uA (90.3 uW), analog and logic together, which gives a Walden figure of merit of 391 fJ per conversion step (datasheet, section Power). The datasheet is doc/datasheet.md.

## Blocks

| Block | File | Contents |
|---|---|---|
| sampler | circuits/sampler.sp, drawn by layout/sampler.py | 16 transmission gates (nfet_01v8_lvt 8/0.15 and pfet_01v8_lvt 20/0.35) from vinp and vinn to the sampled half plates, with their trk drivers |
| fib_dac | circuits/fib_dac.sp, drawn by layout/fib_dac.py | per side an odd ladder (89, 34, 13, 5, 2, 1) and an even ladder (144, 55, 21, 8, 3, 1) of 49 units, 24 half-unit reference switches, 13 reset switches to vcm, and in the layout met1 and met2 finger pieces that cancel the node parasitic |
| comparator | circuits/comparator.sp, drawn by layout/comparator.py | StrongARM with a 40/1.33 input pair in common-centroid fingers and a NAND SR latch |
| cm_gen | circuits/cm_gen.sp, drawn by layout/cm_gen.py | gated res_high_po divider near vdd/2 of 16 equal segments (about 1 uA at tt), 40-unit MIM decoupler, switched precharge divider |
| sar_ctrl | rtl/sar_ctrl.sv | sequencer, SAR register, Fibonacci correction adder, power-down and precharge control |

circuits/fibsar_core.sp holds the four blocks' instances and is the schematic that the drawn core is matched against, and every converter bench simulates the core's flat extraction. The benches are plain ngspice decks in benches/. The logic runs in every converter bench through ngspice's d_cosim with Icarus (rtl/sar_cosim.sv, built by `make rtl`). The device sizes come from the gm/ID, switch, leakage, hold and delay tables in doc/tables, which tools/tables.py generates with ngspice on the kit. doc/design_review.rst holds the design review and doc/failures/ one note for each design failure met.

fib_dac, the sampler, the comparator and cm_gen are drawn by their own gdstk scripts, layout/fib_dac.py, layout/sampler.py, layout/comparator.py and layout/cm_gen.py, and layout/fibsar_core.py places them and draws the straight routes between them and to the logic's pins, with their shields and supply straps. The scripts share the kit primitives of layout/primitives.py (`make layout`, described in layout/README.md). Each block is checked by `signoff run` on its own configuration, signoff/fib_dac.toml, signoff/sampler.toml, signoff/comparator.toml and signoff/cm_gen.toml, and the core on signoff/fibsar_core.toml (DRC in KLayout and Magic, LVS in netgen, extraction). signoff/fibsar.toml lists all five drawn cells: the converter benches simulate the flat extraction of fibsar_core, with the coupling between its routes, and the block benches the four blocks' own extractions. doc/floorplan.md gives the placement and every route with its length and extracted capacitance, and Drawn core what the drawn routes moved against the former estimate. The page Analog current gives the current of each block and the sizing of cm_gen, and doc/ladder_parasitics.md the extracted node parasitics and the weights that the compensation pieces give.

![fibsar_core layout](layout/fibsar_core.png)

The picture is drawn by layout/plot.py from build/gds/fibsar_core.gds. The logic's planned outline is the empty area at the lower right, under fib_dac, and the core's pins for it lie along its top edge.

The behavioural model is model/fibsar_model.py, and model/parameters.py takes its parameters from block simulations at the corner that it runs at. model/fibsar.sv is the behavioural SystemVerilog view of the whole macro for an integrator's system simulation, with the same codes at each corner (doc/behavioural_model.md). The logic has a self-checking Icarus testbench and a reset test (benches/logic/, tools/logic.py), and flow/run.sh runs the stock OpenROAD flow on sar_ctrl. doc/datasheet.md is the datasheet.

## Tools

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. It also needs ngspice 45 with d_cosim and its Icarus library, Icarus Verilog 13, Magic, netgen, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts ($FLOW_HOME), the sky130A PDK ($PDK_ROOT), GNU make, and Python 3 with its venv module (python3-venv on Debian). The packages of requirements.txt (pytest, gdstk, numpy, matplotlib) are installed by `make setup` into a virtual environment in build/venv, so the user's own Python is left as it was.

## Use

On a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make setup` | creates build/venv and installs requirements.txt into it, again whenever requirements.txt changes |
| `make levels` | builds the logic and the layout and runs the whole converter at the typical corner, printing its eight codes; it passes when every row that it prints is met or stands in signoff/pending, and names the pending ones |
| `make test` | runs `make setup` if needed, builds the logic and runs the project's tests, as CI does |
| `make layout` | draws fib_dac, the sampler, the comparator and cm_gen into build/gds, each by its own script, and places them in fibsar_core with its routes |
| `make macro` | runs the flow on the logic's flat die into build/macro_flow, writes its netlist for LVS, and draws the macro build/gds/fibsar.gds and its LEF build/lef/fibsar.lef, as CI does before the sign-off |
| `make macro-conversion` | one conversion of the whole macro at tt with the logic as transistors, outside CI (doc/macro.md) |
| `make floorplan` | draws the core, extracts it and its blocks, and writes doc/floorplan.md with every route's length and capacitance |
| `make logic` | runs the logic's testbench and reset test |
| `build/venv/bin/python model/behavioural.py FOLDER --run RUN` | writes the corner table of the behavioural SystemVerilog model model/fibsar.sv from the model bench's CORNER/command.log files in FOLDER (doc/behavioural_model.md) |
| `make flow` | runs the stock OpenROAD flow on sar_ctrl |
| `make plots` | runs the wake and model benches and draws the datasheet's plots |
| `make crossings`, `make mismatch`, `make records` | the long runs outside CI, recorded in doc/crossings.md, doc/mismatch.md and doc/model_records.md |
| `make idle-records` | the idle sleep runs outside CI (leakage in doze, 100 kS/s and 10 kS/s records at IDLE_CORNERS, tt by default) and the plot of current against rate, recorded in doc/idle_sleep.md |

`make signoff` runs the sign-off of the converter, and `bash .ci/run` runs everything CI runs: the build, the tests, `signoff run` on every configuration in signoff/, the CPU time of every deck run, and the open items.

The make targets run Python from build/venv and put build/venv/bin first on PATH, because the benches call `python3` for their measurements and the model benches need numpy there. `bash .ci/run` does the same after its own `make setup`. A `signoff` command typed by hand needs that PATH too:

```
make setup rtl layout
PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/fibsar.toml levels --corner tt
```

`make clean` removes build/ with the venv, and the next `make setup` builds it again.
