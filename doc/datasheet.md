# fibsar datasheet

fibsar is an 8-bit, 1 MS/s differential successive-approximation ADC in SKY130 for the baseband of a duty-cycled radio receiver. Its DAC is the capacitive form of the Fibonacci-weighted ladder, built from cap_mim_m3_1 units. It draws no static current and needs no bias, so the converter can start a conversion 200 ns after power-down release and deliver a correct first code 1076.4 ns after release. Between conversions it can doze in idle sleep, holding its common-mode level, and wake on the next start with a first code 877.9 ns after the start edge. Twelve comparisons with Fibonacci step weights (144 down to 1, in half-LSB units) leave every step a correctable range, and a correction adder in the logic removes early decision errors.

| Parameter | Value |
|---|---|
| Resolution | 8 bits |
| Sample rate | 1 MS/s with a 16 MHz clock, 16 cycles a conversion |
| Full scale | ±1.2 V differential (vref = 1.2 V), one LSB is 9.375 mV |
| Input common mode | 0.5 V to 0.7 V, nominal 0.6 V (vref/2) |
| Reference | 1.2 V, 4.18 pC to 4.88 pC per conversion, source up to 1 kΩ |
| Supply | 1.62 V to 1.98 V |
| Temperature | -40 C to 85 C |
| Trim | none |
| Transfer | code = round(Vdiff / LSB) + 128, clipped to 0 and 255 |

## Block diagram

```
                                 vref                     vdd
                                   |                       |
 vinp --+    +---------+  bp  +----+-------+ topp  +-------+----+
        +--->| sampler |----->|  fib_dac   |------>| comparator |--+ cmp
 vinn --+    | 16 TGs  |      | C-C ladders| topn  | StrongARM  |  |
             +----+----+      +--+-----+---+       +-----+------+  |
                  ^              ^     ^                 ^ clkc    v
                  |          vcm |     | trk, rst,  +----+---------+--+
                  |          +---+--+  | up, dn     |    sar_ctrl     |<-- clk, pd, start, idle
                  |          |cm_gen|  +------------+                 |--> data[7:0], valid, raw[11:0]
                  |          +---+--+               +--+---------+----+
                  |              ^ pd, pre, doze       |         |
                  |              +---------------------|---------+
                  +------------- trk ------------------+
```

The sampler tracks the input on the bottom plates of the ladder's own shunt capacitors at the four nodes whose weights sum to 256 half-LSB units (144, 89, 21 and 2). Each side of fib_dac holds an odd-term ladder (89, 34, 13, 5, 2, 1) with C termination and an even-term ladder (144, 55, 21, 8, 3, 1) with C||C termination, 49 units in all, summed on the summing node (topp or topn). Every ladder node carries two half-unit shunt capacitors with their own reference switches, which start at vref and at ground, so every node starts at mid-scale and the summing-node common mode holds still during the search. The residue is inverted at the summing nodes, so topn drives the comparator's positive input and cmp is 1 when the input lies above the DAC. cm_gen supplies vcm, the reset level of the ladder and summing nodes near vdd/2, from a gated res_high_po divider with a MIM decoupler and a switched precharge divider. sar_ctrl is synthesised for sky130_fd_sc_hd.

All four analog blocks are drawn, each by its own script, and layout/fibsar_core.py places them and draws every route between them and to the logic's pins, with vss shields beside the summing nodes, vcm, clkc and cmp. Every converter bench simulates the flat extraction of the drawn core, with the coupling between its routes, and the block benches the blocks' own extractions. The Floorplan document gives the placement and every route's length and capacitance, and Drawn core what the drawn routes moved against the former estimate. The drawn core is shown in the picture below (layout/fibsar_core.png, drawn by layout/plot.py), and each block in layout/. The layout is described in the Layout document, and the extracted node parasitics of the ladder and the weights that they give in Ladder node parasitics.

![fibsar_core layout](../layout/fibsar_core.png)

## Pins

The macro's own pins (vdda and vccd for the analog blocks and the logic, one vss) are listed in Macro (section Pins). The core's and the logic's ports are below.

### Converter core (fibsar_core)

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| vref | supply | 1.2 V reference for the DAC switches |
| vinp, vinn | input | differential input, common mode 0.5 V to 0.7 V |
| pd | input | power-down, active high |
| pre | input | precharge of vcm, from sar_ctrl |
| trk | input | sampler tracking, active high |
| rst | input | reset of the ladder and summing nodes to vcm, active high |
| clkc | input | comparator clock, the comparator fires on its rising edge |
| up10 to up0, dn10 to dn0 | input | DAC moves of steps 1 to 11 |
| doze | input | idle sleep of cm_gen, from sar_ctrl: the divider is switched off at both ends and vcm is held on its decoupler |
| cmp, cmpb | output | comparator decision and its complement |

### Logic (sar_ctrl)

| Pin | Direction | Description |
|---|---|---|
| clk | input | 16 MHz clock |
| pd | input | power-down, active high, asynchronous |
| start | input | starts a conversion on the rising clk edge on which it is seen high, with no synchroniser |
| idle | input | idle sleep between conversions while high, read on the clock that runs whenever pd is low |
| cmp | input | comparator decision |
| trk, rst, clkc, up[10:0], dn[10:0], pre | output | controls of the core |
| doze | output | idle sleep of the core, high from cycle 16 of a conversion while idle is high, low from the edge that reads the next start |
| data[7:0] | output | corrected code, held until the next code |
| valid | output | high for one clock cycle when data is updated |
| raw[11:0] | output | the twelve decisions, step 1 in bit 11 |

## Conversion

A conversion takes 16 clock cycles from the rising clk edge on which start is seen high (cycle 0). With start held high the conversions follow back to back, one every 16 cycles, which gives 1 MS/s.

| Cycle | Event |
|---|---|
| 0 to 1.5 | ladder and summing nodes reset to vcm, sampled halves track the input |
| 1.5 (falling edge) | rst falls, which is the sampling instant |
| 2 | trk falls and the sampled halves take the mid-scale state |
| 2.5 to 13.5 (falling edges) | comparisons 1 to 12 on the rising edges of clkc |
| 3 to 13 | decision k - 1 registered and the DAC moved by its weight |
| 14 | data, raw and valid registered, the DAC returns to mid-scale and trk rises |
| 14.5 | rst rises |
| 16 | next conversion if start is high |

| Step k | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Weight in half-LSB units | 144 | 89 | 55 | 34 | 21 | 13 | 8 | 5 | 3 | 2 | 1 | 1 |
| Correctable error in half-LSB units | 89 | 55 | 34 | 21 | 13 | 8 | 5 | 3 | 2 | 1 | 1 | 0 |

The twelfth weight is never applied to the DAC, because the twelfth decision goes straight from cmp into the adder. The code is the sum of the weights of the decisions that are 1, less 60, clipped to 0 and 255. data is valid 875 ns (14 cycles) after the start edge.

## Power-down and wake

While pd is high, sar_ctrl holds rst and trk high, up and dn low, valid low and data at 0. The cm_gen divider is switched off and vcm falls to vss through its lower leg, so the analog blocks draw only leakage. pd is asynchronous. A conversion in progress is abandoned when pd rises. A release is counted at a rising clk edge when it comes at least 2.10 ns before it (slow Liberty corner), and one closer to the edge moves the precharge and the first code by one cycle with the code still correct (Input and reference interface, section Power-down release).

| Time after pd falls | Event |
|---|---|
| 0 | divider and precharge divider switched on, pre rises |
| third rising clk edge (137.5 ns in the wake bench) | pre falls, start is accepted from the next edge |
| 200 ns | start seen high, conversion begins |
| 293.75 ns | first sampling instant, vcm settled |
| 1076.4 ns | valid with the first code |

The wake time is set by the clock, as 200 ns to the start edge plus 14 cycles plus the logic delay. The DAC needs no settling of its own after release, and vcm is within 20 mV of its final level long before the first sampling instant (cm_settle row). The wake run of `bash .ci/run` on a clean clone of commit 364b45d (tt, the drawn core's flat extraction with the logic as its RTL) gave vcm = 0.009 V at release and 0.891 V at the first sampling instant, and a first code of 230 against an ideal 230 for an input of +102 LSB (code error 0 LSB, first code 1076.4 ns after release). The wake time and code are the same at ss_cold and ff_hot. The picture below is drawn from the waveforms that this run wrote (`python3 doc/plots.py wake --wake build/signoff/fibsar/spec/wake/tt`), with vcm's trace and the deck's two measures of it as points.

![wake sequence](plots/wake.png)

## Special cases

- **Start during the precharge.** start is ignored while pre is high, so a one-cycle start pulse that arrives in the first three clock cycles after release is dropped, not deferred. A start held high through the release converts on the first edge after pre falls.
- **Start held high.** Conversions follow back to back every 16 cycles. Between them the resets are closed and the sampler tracks for 3 cycles, from cycle 14.5 to the next sampling instant.
- **Over-range.** The search resolves inputs up to ±188.5 LSB, so inputs beyond full scale are clipped to 0 and 255, and raw keeps the decisions.
- **Input common mode.** The codes hold for an input common mode from 0.5 V to 0.7 V (common_mode bench, every corner). Every other figure below holds for 0.6 V. vcm is the internal reset level near vdd/2 and is not the input common mode.

## Idle sleep

Bench figures in this section and the next two that name no other run come from the clean-clone CI run named under Electrical characteristics. Idle sleep lets a receiver convert at a low rate and draw almost nothing between conversions. While idle is high, sar_ctrl raises doze once a conversion has ended (cycle 16, with the resets closed), and cm_gen switches its divider off at both ends, so vcm stays on its decoupler and on the ladder, which the closed resets tie to it. Every other block already sits at its power-down levels there. The next start is read on the clock edge that also lowers doze, one cycle of precharge runs while the sampler tracks, and the conversion follows as usual. The logic's clock is stopped in idle sleep except for the five flip-flops that watch start and idle.

| Figure | Value | Corner | Run and source |
|---|---|---|---|
| Start edge to a correct first code | 877.9 ns, against the project's 1200 ns row | every corner | idle bench, extracted layout |
| Code error of the first conversion after the longest idle | 0 LSB | every corner | idle bench, extracted layout |
| Longest idle | 100 µs, one period at 10 kS/s | | Idle sleep, section Held state after the longest idle |
| vcm drift over the longest idle | −11.2 mV at ff_hot, −0.40 mV at tt | | idle_leak, make idle-records, extracted layout |
| Doze current of the analog blocks | 0.47 nA at tt, 6.6 nA at ff_hot | | idle bench, extracted layout |
| Energy per woken conversion | 67.6 pJ at tt (52.0 pJ ss_cold, 87.5 pJ ff_hot) | | idle bench, extracted layout |
| Analog current at 100 kS/s | 3.89 µA at tt | | idle bench, extracted layout |
| Analog current at 10 kS/s | 0.390 µA at tt | | idle bench, extracted layout |
| Logic power in idle sleep | 6.95 µW (3.9 µA at 1.8 V) | tt Liberty | flow bench, routed netlist |

The idle bench starts in doze from the held state that the leakage leaves after the longest idle (vcm and the summing nodes set by .ic), so CI can run it at every corner; its currents at low rates are the doze current plus the rate times the charge of a woken conversion. The real 100 kS/s and 10 kS/s records of `make idle-records` run the whole converter through every doze on the drawn core, and agree with those currents within 0.2 % at tt, as the 10 kS/s record does at ff_hot, where the leakage lowers vcm by 9.3 mV over the doze and the code is still correct (Idle sleep, section Current and energy). The plot shows the analog current against sample rate at the three corners (lines from the idle bench, points from the records and the levels bench at tt), made by doc/idle_plot.py from the runs of `make idle-records`. At low rates the logic's 3.9 µA in idle sleep is larger than the analog current: at 10 kS/s and tt the whole converter draws about 4.3 µA, 91 % of it in the logic. The Idle sleep page gives the states of cm_gen, the choice to hold vcm and the held-state budget.

![Analog current against sample rate in idle sleep](plots/idle_current.png)

## Input and reference

The input common mode may lie from 0.5 V to 0.7 V. The common_mode bench converts six levels that cover both ends of full scale and two code edges at 0.5 V and at 0.7 V, with each input fed through 200 Ω, and the worst code error is 1 LSB at every corner (row common_mode_code).

vref draws no static current, only the charge that the 48 reference switches move in each conversion, as pulses of up to a few hundred µA. The reference bench feeds vref through 1 kΩ with no decoupling capacitor and holds every code within 1 LSB at every corner, although vref dips by up to 245 mV at the switching instants (Input and reference interface), because the redundant steps absorb the early decisions' settling. The charge per conversion is 4.54 pC at tt, 4.88 pC at ss_cold and 4.18 pC at ff_hot (row reference_charge, drawn core, `bash .ci/run` of commit da9b1d5), an average of 4.18 µA to 4.88 µA at 1 MS/s, so 1 kΩ lowers the mean vref by at most 4.9 mV, a gain error of 0.52 LSB at full scale. A source of up to 1 kΩ is stated; higher values were run only outside CI (Input and reference interface).

## Power

All figures at 1 MS/s, back to back, at tt. The analog current is the levels bench's (vdd at 1.8 V, vref at 1.2 V), which gives 13.69 µA and 4.86 µA (28.01 µW) at ss_cold and 18.68 µA and 4.26 µA (42.10 µW) at ff_hot; the logic power is the flow bench's, from the gate-level switching record of the routed netlist at the typical Liberty, with every pin of the netlist annotated.

| Part | Current | Power | Run and source |
|---|---|---|---|
| Analog blocks, from vdda | 16.20 µA | 29.16 µW | levels bench, extracted layout |
| Analog blocks, from vref | 4.53 µA | 5.43 µW | levels bench, extracted layout |
| Logic, from vccd | 30.94 µA | 55.70 µW | flow bench, routed netlist, tt Liberty |
| Whole IP | 51.67 µA | 90.30 µW | sum of the above |

The Walden figure of merit, P / (2^ENOB · fs), is 391 fJ per conversion step, with the whole IP's 90.30 µW at tt and the ENOB of the transistor sine at its worst corner, 7.85 bits from 49.03 dB at ss_cold (ENOB = (SNDR − 1.76 dB) / 6.02 dB, the transistor sine of the model bench on the drawn core's extraction, `bash .ci/run` of commit 364b45d).

| Mode | Analog blocks | Logic | Run and source |
|---|---|---|---|
| Power-down | 0.0097 µA at ff_hot (row sleep_current) | 0.413 µW, 0.23 µA at tt (row logic_sleep_power) | sleep bench, extracted layout; flow bench, routed netlist |
| Idle sleep | 0.47 nA at tt, 6.6 nA at ff_hot | 7.02 µW, 3.9 µA at tt (row logic_idle_power) | idle bench, extracted layout; flow bench, routed netlist |

The logic power at 1 MS/s misses the project's 30 µW row and stands in signoff/pending. It is 55.70 µW on the flat die beside the core with the drawn core's loads on the ports that face it (95 fF on clkc and up to 195 fF on pre and doze), 51.62 µW on the former square die with those loads, and 46.36 µW with 10 fF on every port, the best figure kept after the attempts recorded in Logic power (section Attempts on logic_power). In power-down only the clock pin of the power gate and the clk net switch. The logic leakage is 2.63 µA from the fast hot Liberty of the cell library (row logic_leakage), and the typical Liberty's leakage is included in the figures above. On the extracted macro at the Liberty's own conditions (ff, 1.95 V, 100 C) the logic draws 0.121 µA from vccd in power-down with clk held, where the Liberty gives 2.61 µA for the same netlist. The kit's Liberty states about 25 times the leakage of its own transistor models, so the row that holds the two together stands in signoff/pending (Macro, section Checks). The whole IP draws 0.33 µA in power-down at ff_hot with clk running, 0.324 µA of it from vccd, where the power gate's clock pin and the clk net still switch (row macro_pd_current, extracted macro with the logic as transistors).

## Electrical characteristics

Every row of the specification and of the project is listed, from signoff/fibsar.toml with its locked limits and from the configurations of the four drawn blocks, the drawn core and the macro (signoff/fib_dac.toml, signoff/sampler.toml, signoff/comparator.toml, signoff/cm_gen.toml, signoff/fibsar_core.toml and signoff/fibsar_macro.toml). The From column says where each figure comes from: the behavioural model, a schematic, an extracted layout or the logic flow. A converter bench marked extracted layout runs the flat extraction of the drawn core, with the logic as its RTL in Icarus, and a block bench the block's own extraction. Worst is the value with the least margin over every corner and sample that ran. The table is printed by `python3 doc/plots.py table` from the run folders of `bash .ci/run` on a clean clone of commit 364b45d on 8 cores, which ran `signoff run` on every configuration. The four block configurations and the core's ended SIGNOFF PASS. signoff/fibsar.toml ended SIGNOFF OPEN, because the rows that it misses stand in signoff/pending (logic_power and supply_current_goal, both the project's own), and so did signoff/fibsar_macro.toml (logic_leakage_ratio and macro_outline, Macro).

| Row | What | Limit | Worst | Corner | From | Run |
|---|---|---|---|---|---|---|
| fibsar:function_typical | worst code error over 8 DC levels, typical corner | at most 2 LSB | 0 LSB | tt | extracted layout | build/signoff/fibsar |
| fibsar:dc_levels | worst code error over 8 DC levels across full scale | at most 2 LSB | 0 LSB | tt | extracted layout | build/signoff/fibsar |
| fibsar:dc_levels_mismatch | worst code error over 8 DC levels, fixed-seed mismatch samples | at most 2 LSB | 1 LSB | tt sample 5 | extracted layout | build/signoff/fibsar |
| fibsar:wake_code | code error of the conversion started 200 ns after power-down release | at most 2 LSB | 0 LSB | tt | extracted layout | build/signoff/fibsar |
| fibsar:wake_time | power-down release to the first code within 2 LSB, conversion started at 200 ns | at most 1200 ns | 1076 ns | tt | extracted layout | build/signoff/fibsar |
| fibsar:wake_time_stretch | power-down release to the first code within 2 LSB, stretch | at most 1100 ns, stretch | 1076 ns | tt | extracted layout | build/signoff/fibsar |
| fibsar:ladder_weights | worst weight error against its Fibonacci value | at most 0.4 LSB | 0.04943 LSB | ss_cold | extracted layout | build/signoff/fibsar |
| fibsar:sndr | SNDR near Nyquist with extracted weights | at least 44 dB | 49.35 dB | ff_hot | model | build/signoff/fibsar |
| fibsar:sndr_stretch | SNDR near Nyquist with extracted weights, stretch | at least 47 dB, stretch | 49.35 dB | ff_hot | model | build/signoff/fibsar |
| fibsar:model_agreement | rms code difference on the 8 DC levels | at most 0.5 LSB | 0 LSB | tt | model | build/signoff/fibsar |
| fibsar:supply_current | average current from supply and reference at 1 MS/s | at most 100 uA | 20.73 uA | tt | extracted layout | build/signoff/fibsar |
| fibsar:sleep_current | power-down current of the analog blocks and switches | at most 1 uA | 0.009655 uA | ff_hot | extracted layout | build/signoff/fibsar |
| fibsar:logic_bench | self-checking bench failures against the model | at most 0 | 0 | tt | logic | build/signoff/fibsar |
| fibsar:logic_reset | outputs unknown after reset in Icarus | at most 0 | 0 | tt | logic | build/signoff/fibsar |
| fibsar:flow_violations | routing violations after the stock OpenROAD flow | at most 0 | 0 | tt | logic | build/signoff/fibsar |
| fibsar:flow_slack_slow | worst setup or hold slack at the slow corner, 5% derate | at least 0 ns | 0.1565 ns | tt | logic | build/signoff/fibsar |
| fibsar:flow_slack_fast | worst setup or hold slack at the fast corner, 5% derate | at least 0 ns | 0.1185 ns | tt | logic | build/signoff/fibsar |
| fibsar:logic_leakage | leakage from the cell library, reported | reported, stretch | 2.631 uA | tt | logic | build/signoff/fibsar |
| fibsar:sine_sndr | SNDR of a full-scale sine near Nyquist, whole converter, 64 conversions in four segments from release | at least 44 dB | 49.03 dB | ss_cold | extracted layout | build/signoff/fibsar |
| fibsar:model_sine_agreement | SNDR difference on the transistor sine's own input, 64 conversions near Nyquist | at most 1.5 dB | 0.3129 dB | ff_hot | model | build/signoff/fibsar |
| fibsar:vcm_error_levels | worst distance of vcm from the divider's midpoint at the sampling instants of 8 back-to-back conversions | at most 10 mV | 7.475 mV | ff_hot | extracted layout | build/signoff/fibsar |
| fibsar:vcm_error_wake | worst distance of vcm from the divider's midpoint at the sampling instants after power-down release | at most 10 mV | 8.253 mV | ss_cold | extracted layout | build/signoff/fibsar |
| fibsar:supply_current_goal | average current from supply and reference at 1 MS/s, the analog current goal (records in doc/supply_current_runs) | at most 16 uA | 20.73 uA, missed | tt | extracted layout | build/signoff/fibsar |
| fibsar:comp_decision | decision time for a 0.1 LSB input | at most 10 ns | 9.003 ns | ss_cold clock_load=86f output_load=94f | extracted layout | build/signoff/fibsar |
| fibsar:comp_offset | offset magnitude, worst of 5 fixed-seed mismatch samples (0.4 LSB at the summing node) | at most 1.56 mV | 1.193 mV | tt sample 4 | extracted layout | build/signoff/fibsar |
| fibsar:comp_noise | input-referred noise, estimated from .noise | at most 0.6 mV | 0.1877 mV | ff_hot | extracted layout | build/signoff/fibsar |
| fibsar:comp_noise_ratio | .noise estimate over the integration-window estimate | 0.5 to 2 | 0.8173 | ss_cold | extracted layout | build/signoff/fibsar |
| fibsar:dac_weight_error | worst weight error against the input gain | at most 0.15 LSB | 0.03323 LSB | ff_hot | extracted layout | build/signoff/fibsar |
| fibsar:dac_weight_sum | worst signed sum of weight errors over all codes | at most 0.5 LSB | 0.1429 LSB | ff_hot | extracted layout | build/signoff/fibsar |
| fibsar:dac_droop | summing-node hold droop over 750 ns, P against N | at most 0.2 LSB | 0.0002398 LSB | ff_hot | extracted layout | build/signoff/fibsar |
| fibsar:cm_settle | vcm within 20 mV of its final level after power-down release | at most 293 ns | 94.74 ns | ss_cold | extracted layout | build/signoff/fibsar |
| fibsar:sampler_tracking | tracking error at the sampling instant, full-scale input near Nyquist | at most 0.1 LSB | 0.07376 LSB | ss_cold | extracted layout | build/signoff/fibsar |
| fibsar:logic_power | power of the routed netlist at 1 MS/s back to back, from its gate-level switching record | at most 30 uW | 55.7 uW, missed | tt | logic | build/signoff/fibsar |
| fibsar:logic_sleep_power | power of the routed netlist in power-down with the clock running, from its gate-level switching record | at most 1 uW | 0.4131 uW | tt | logic | build/signoff/fibsar |
| fibsar:logic_idle_power | power of the routed netlist in idle sleep with the clock running, reported | reported, stretch | 7.022 uW | tt | logic | build/signoff/fibsar |
| fibsar:logic_activity_annotated | pins annotated from the gate-level switching record | at least 90 %, stretch | 100 % | tt | logic | build/signoff/fibsar |
| fibsar:common_mode_code | worst code error over 6 DC levels at input common modes of 0.5 V and 0.7 V | at most 2 LSB | 1 LSB | tt | extracted layout | build/signoff/fibsar |
| fibsar:reference_code | worst code error over 6 DC levels with vref fed through 1 kohm and no decoupling | at most 2 LSB | 1 LSB | tt | extracted layout | build/signoff/fibsar |
| fibsar:reference_source | source resistance of vref, read back from the drop across it | at least 990 ohm | 1000 ohm | tt | extracted layout | build/signoff/fibsar |
| fibsar:reference_charge | charge that vref delivers per conversion through 1 kohm, reported | reported, stretch | 4.878 pC | ss_cold | extracted layout | build/signoff/fibsar |
| fibsar:idle_code | code error of the first conversion after the longest idle, from the held state | at most 2 LSB | 0 LSB | tt | extracted layout | build/signoff/fibsar |
| fibsar:idle_first_code | start edge to the first code within 2 LSB after the longest idle, from the held state | at most 1200 ns | 877.9 ns | tt | extracted layout | build/signoff/fibsar |
| fib_dac:ladder_weights | worst weight error against the input gain | at most 0.4 LSB | 0.0327 LSB | ff_hot | extracted layout | build/signoff/fib_dac |
| sampler:tracking_error | worst tracking error at the sampling instant, full-scale input near Nyquist | at most 0.1 LSB | 0.06698 LSB | ss_cold | extracted layout | build/signoff/sampler |
| comparator:layout_offset | offset magnitude from the imbalance of its own layout | at most 0.2 mV | 0.05159 mV | ss_cold | extracted layout | build/signoff/comparator |
| comparator:decision | decision time for a 0.1 LSB input, with 1 ns of margin under the 10 ns of comp_decision | at most 9 ns | 8.044 ns | ss_cold | extracted layout | build/signoff/comparator |
| cm_gen:cm_settle | vcm within 20 mV of its settled level after power-down release | at most 293 ns | 94.74 ns | ss_cold | extracted layout | build/signoff/cm_gen |
| fibsar_core:pd_current | power-down current of the analog blocks, its routes and switches | at most 1 uA | 0.009655 uA | ff_hot | extracted layout | build/signoff/fibsar_core |
| fibsar_macro:logic_leakage_ratio | vccd's current in power-down with clk held, over the Liberty's leakage of the same netlist | 0.67 to 1.5 | 0.04629, missed | ff_liberty | extracted layout | build/signoff/fibsar_macro |
| fibsar_macro:logic_leakage | vccd's current in power-down with clk held, reported | reported, stretch | 0.121 uA | ff_liberty | extracted layout | build/signoff/fibsar_macro |
| fibsar_macro:macro_outline | area of the macro's outline, core and logic together | at most 120000 um2 | 1.345e+05 um2, missed | the bounding box of fibsar | extracted layout | build/signoff/fibsar_macro |
| fibsar_macro:macro_pd_current | current of the whole IP from vdda, vccd and vref in power-down with clk running, reported | reported, stretch | 0.3305 uA | ff_hot | extracted layout | build/signoff/fibsar_macro |

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C). A row with one corner in the Corner column and no mismatch samples ran at that corner alone in its run folder.

The comparator noise is an estimate from .noise at an operating point that stands for the integration phase, because ngspice has no periodic noise analysis and its devices make no noise in a transient. The comp_noise_ratio row holds that estimate against the integration-window estimate of the same corner.

The supply_current row counts the analog blocks only; the Power section adds the logic.

No block contains a feedback amplifier or a self-biased start-up circuit, so no stability or start-up row applies. The wake bench shows the start of cm_gen after release.

## Linearity and SNDR

The plots below come from the behavioural model (model/fibsar_model.py) with the parameters that its model bench takes from the block runs at each corner: the extracted ladder weights and gain, the comparator offset and .noise estimate, kT/C, the settling of the largest move and the extracted sampler's tracking lag. The parameters come from the model bench's runs at the three corners in `bash .ci/run` on a clean clone of commit 364b45d, with all four blocks extracted, and the plots were drawn from them by `python3 doc/plots.py transfer sndr` (`make plots` runs the same bench into build/datasheet). The transfer curve is a ramp of 256 inputs per LSB from -130 to +130 LSB at tt. DNL comes from the code histogram, and INL is the mean input of each code against the ideal transfer, so it includes offset and gain. The SNDR plot uses coherent sines of 4096 conversions at -0.4 dBFS, from 7.6 kHz to 498 kHz.

| Figure | Value | Corner | Source |
|---|---|---|---|
| DNL, worst of codes 1 to 254 | 0.0664 LSB | tt | model |
| INL, worst of codes 1 to 254 | 0.119 LSB | tt | model |
| SNDR, worst over the eight input frequencies | 49.3 dB | ff_hot | model |
| SNDR near Nyquist (484 kHz), model bench | 49.35 dB | ff_hot | model |

![transfer curve, DNL and INL](plots/transfer.png)

![SNDR against input frequency](plots/sndr.png)

## Changes from the resistive original

The Fibonacci-weighted SAR algorithm and its ladder DACs are described in "Fibonacci Sequence Weighted SAR ADC Algorithm and its DAC Topology" (Arafune, Kobayashi, Shibuya and Kobayashi). Its Section 4.1 builds the odd and even Fibonacci terms with R-R ladders in R and R||R termination, driven by switched current sources, and sums them on a capacitor array. Its Section 4.2 gives the C-C ladder with C and C||C termination, which draws no DC current but is sensitive to parasitic capacitance. fibsar uses the C-C form for the following reasons.

- **No static current.** The R-R ladder needs its current sources on during every conversion. The C-C ladder draws current only when its reference switches move, so the analog current at 1 MS/s is set by the cm_gen divider, the comparator and the switch drivers, and power-down leaves only leakage.
- **No bias start-up.** The current sources of the R-R ladder need a bias circuit that must start and settle after every release. The C-C ladder has no bias, so the first conversion can start 200 ns after release, and the wake time of 1076.4 ns is set by the clock alone.
- **Voltage drive.** The current sources are replaced by inverter switches from vref and ground, and each shunt capacitor is split into halves that start at opposite rails.
- **Input on the ladder.** The input is sampled on the shunt halves of the ladder itself, so the input gain is a sum of the real ladder weights and follows them over corners and parasitics.
- **Parasitic compensation.** Every ladder node carries about 28 fF of wiring to ground that layout cannot remove. The ratios stay exact if every node carries the same parasitic and the series capacitors, the even termination and the even coupling are drawn larger by that amount (the odd coupling by half of it). The extra pieces are met1 and met2 finger capacitors in the layout (7.4 um fingers, 3.8 um for the odd coupling), so they follow the wiring parasitic over the process corners. An earlier form with MIM pieces moved with the MIM corner and left weight errors near 0.25 LSB at both extremes.

## Generated files

The plots in doc/plots are generated by doc/plots.py, and each carries that statement in the Description text of its PNG metadata. `make plots` runs the wake bench and the model bench into build/datasheet and then draws every plot and prints the electrical table. `python3 doc/plots.py table` prints the table alone from the newest run folders under build/signoff.
