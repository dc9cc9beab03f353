# Logic power

sar_ctrl reaches its flip-flops through the kit's integrated clock-gating cell, sky130_fd_sc_hd__dlclkp_1, instantiated in rtl/sar_ctrl.sv. The cell latches its enable (GATE) while its clock is low and passes the clock while the latched enable is high, so an enable that settles in the high half of the cycle acts on the next rising edge and the gated clock can't glitch. Synthesis keeps the instances as kit cells, and the clock tree synthesis of the stock flow builds one tree under each gated net.

## Clock gating

Three levels of gates are placed. The power gate stops everything while pd is high. The live clock behind it runs whenever pd is low and clocks the flops that read pd, start and idle, and the precharge counter. The busy gate opens only while a conversion runs, and the group gates below it open only in the cycles in which their registers can change.

| Gate | Clocked from | Enable | Registers | Edges that pass |
|---|---|---|---|---|
| power_gate | clk | pd low | hold_off, dozing (doze), waking, busy, on the live clock | every edge while pd is low |
| busy_gate | live clock | busy | cycle, tracking (trk), reset_closed (rst), fire_edge, fire_copy, valid | edges 1 to 16 of a conversion |
| group_gates[0] | busy clock | cycle 2 to 4 or 13 | up[10:8], dn[10:8] | 4 of 16 |
| group_gates[1] | busy clock | cycle 5 to 7 or 13 | up[7:5], dn[7:5] | 4 of 16 |
| group_gates[2] | busy clock | cycle 8 to 10 or 13 | up[4:2], dn[4:2] | 4 of 16 |
| group_gates[3] | busy clock | cycle 11 to 13 | up[1:0], dn[1:0] | 3 of 16 |
| result_gate | busy clock | cycle 13 | data, raw | 1 of 16 |

Edge k of a conversion is the rising edge k cycles after the edge on which start is seen (edge 0). The cycle counter wraps to zero at edge 16 and rests there while busy is low, so it needs no clock outside a conversion. Every window of the count is read from a one-hot decode of the counter (phase), because a magnitude compare maps to half adders that switch on every edge. The correction adder is fed through kit AND cells that pass the decisions only in cycle 13, the one cycle whose sum is registered. Synthesis would otherwise move that condition behind the adder, which then switches at every decision.

A start is never read behind a closed gate. busy is on the live clock, so a start that arrives while the core is idle or in idle sleep sets busy at edge 0, and the busy gate passes edge 1, the first edge at which any conversion register changes. Likewise idle and its clearing are read on the live clock. In power-down every flop is held in its asynchronous reset, so the power gate stops even the live clock. Its latch is transparent while clk is low, so the first rising edge after a release of pd reaches hold_off, as it did before gating. The wake bench (`signoff sim signoff/fibsar.toml wake --corner tt --out build/logic/wake3`, commit 69adccb, extracted fib_dac and sampler with the comparator and cm_gen as schematics) gives a first code 1076.4 ns after release, unchanged.

The comparator clock clkc stays the exclusive-or of fire_edge and fire_copy. A clock-gating cell on the inverted busy clock was tried and dropped, because its latch has no reset and holds an unknown or stale enable while the busy clock rests high, which can leave clkc high after power-down.

## Verification

The logic bench (benches/logic/sar_ctrl_tb.sv) and the reset test (benches/logic/reset_tb.sv) compile the kit's cell models in Icarus with `-DFUNCTIONAL -DUNIT_DELAY=#0.05`, and so does the d_cosim model of the converter benches (`make rtl`). The model file holds every kit cell, so each build names its one root module (`-s`). The logic bench covers, beyond the conversions checked before gating:

- a one-cycle start, converted once,
- idle set between conversions, the core dozing at the next edge, and idle cleared while dozing, with one cycle of precharge,
- a one-cycle start in idle sleep, converted at that edge with pre high through cycle 0, and a start held high in idle sleep,
- a start during power-down, dropped, and idle sleep resumed after the precharge,
- pd raised in the wake cycle from idle sleep,
- pd released in the high half of the clock, raised again during the precharge and released once more.

The reset test probes the gated clocks as well as the outputs, and adds idle sleep, a wake and power-down while dozing. Both report zero (failures, unknown_outputs).

## Delay buffers

The netlist before gating held 53 delay cells among 56 flip-flops. The hold repair placed only one of them. The other 52 (clkdlybuf4s15_1) came from the stock flow's port buffering, which put one on each of the 48 outputs and 4 data inputs because the resizer chose that cell as its buffer. The ports are timed against their stated loads and delays, so the flow now places no port buffers (DONT_BUFFER_PORTS = 1).

Gating then raised the clock insertion delay to about 3 ns, more than the 1.0 ns minimum input delay of pd, start and idle, and the hold repair placed 12 buffers, most on the removal checks of pd at the asynchronous resets. Those checks are false: the power gate has latched pd at the edge before a release, so no flop is clocked there, and the recovery check against the next edge times the release. constraint.sdc declares them false. The remaining hold buffers sit on start and on paths from one gated net to another, whose latencies the clock tree no longer balances (see below).

## Clock tree

The stock clock tree synthesis put a clkbuf_16 root and leaf buffers on every gated net, most of which have two to five sinks (67 clkbuf_16 with one gate per decision pair), and added delay buffers to balance the latency under every gate. The flow now builds the tree from clkbuf_1 only and without latency balancing (CTS_ARGS in flow/config.mk), which leaves 21 clock buffers. The skew between gated nets is left to the hold repair, which costs a few delay cells on data paths rather than some 45 buffers on clock nets that switch on every edge.

## Power from activity

flow/run.sh simulates the flow's final netlist (6_final.v) in Icarus with the kit's cell models (flow/activity_tb.sv), once for each case below, over 512 cycles (32 µs) that start on a rising edge. Each VCD is read by OpenROAD on 6_final.odb with the typical Liberty (tt_025C_1v80), 6_final.sdc and 6_final.spef (flow/activity.tcl, `read_vcd -scope activity_tb/dut`, `report_power`). The comparator is modelled by random decisions from a fixed seed, 10 ns after each rising edge of clkc.

| Case | Stimulus | Figure |
|---|---|---|
| run | start held high, 32 conversions back to back at 1 MS/s | logic_power_uw |
| power-down | pd high, clk running | logic_sleep_power_uw |
| idle sleep | idle high after one conversion, start low, clk running | logic_idle_power_uw |

activity_annotated_pct is the share of the netlist's pins that the VCD annotated (report_activity_annotation), the lowest of the three cases. A figure that can't be read stops the script with an error.

The figures below are from the flow bench (`signoff sim signoff/fibsar.toml flow --corner tt --out build/logic/sig_flow2`, routed netlist of commit 3a22218 with its extracted parasitics, gate-level activity, tt Liberty). The column before gating is the routed netlist of commit a159b40 (run folder build/logic/flow_base), put through the same testbench and power script by hand.

| Figure | Before gating | After |
|---|---|---|
| logic_power_uw, 1 MS/s | 91.67 µW | 46.36 µW |
| logic_sleep_power_uw, power-down | 68.15 µW | 0.4158 µW |
| logic_idle_power_uw, idle sleep | 68.15 µW | 6.951 µW |
| activity_annotated_pct | 100.0 | 100.0 |
| flip-flops | 56 | 56 |
| clock-gating cells | 0 | 7 |
| clock buffers | 5 (clkbuf_16) | 21 (clkbuf_1) |
| delay cells | 53 | 8 |
| slack_slow_ns, slack_fast_ns | 0.8831, 0.2833 | 0.1672, 0.1107 |
| violations | 0 | 0 |

Every pin of the netlist was annotated from the VCD in all three cases. At 1.8 V the logic draws 25.8 µA at 1 MS/s, 0.23 µA in power-down and 3.9 µA in idle sleep. In power-down only the power gate's clock pin and the clk net switch. In idle sleep the live clock still runs the five flops that watch start and idle (hold_off, dozing, waking, busy, 3.2 µW), the busy gate and their clock tree.

At 1 MS/s the power divides as follows (report_power per instance, same run).

| Part | Power |
|---|---|
| flip-flops clocked on every edge (hold_off, dozing, waking, busy, cycle, tracking, reset_closed, fire_edge, fire_copy, valid) | 11.7 µW |
| decision, data and raw flip-flops | 6.0 µW |
| clock-gating cells | 4.6 µW |
| clock buffers and their nets | 9.5 µW |
| logic gates, placement buffers and hold buffers | 14.6 µW |

## Attempts on logic_power

The logic_power row (at most 30 µW at 1 MS/s) is not met. Each attempt below is one flow run with the gate-level activity of its routed netlist at the tt Liberty. The figures of build/logic/flow1 and flow2 were read by hand with the same testbench and power script, the others by flow/run.sh. None of the run folders was kept. The commits of flow3, flow4 and flow5 (d8e8ab8, 2c1f619 and 69adccb) were run through flow/run.sh again, which gave the same figures, and the records of those runs (the figures printed and the power report of the 1 MS/s case) are kept in doc/logic_power_runs. They are the records that the logic_power row names as its attempts. flow6 and flow7 were edits of the flow's settings that were not committed and were not run again.

| Run folder | Change | logic_power_uw | logic_sleep_power_uw |
|---|---|---|---|
| build/logic/flow1 | clock gates with one gate per decision pair, no port buffers, stock clock tree (67 clkbuf_16) | 162.5 | 0.4152 |
| build/logic/flow2 | clock tree of clkbuf_1, latency still balanced (97 buffers) | 72.89 | 0.4146 |
| build/logic/flow3 | no latency balancing (42 clock buffers), adder isolation written as RTL | 46.07 | 0.4161 |
| build/logic/flow4 | decisions clocked in four groups of steps, adder isolated by kit AND cells | 46.71 | 0.4157 |
| build/logic/flow5 | one-hot decode of the cycle for every window (kept) | 46.36 | 0.4158 |
| build/logic/flow6 | denser placement (CORE_UTILIZATION 50, PLACE_DENSITY 0.75), not kept because routing took twice as long | 45.77 | 0.4153 |
| build/logic/flow7 | clock tree synthesis limited to the net clk, so the gates drive their nets with no buffer, not kept because the gated nets then get no tree | 41.09 | 0.4179 |

The row is out of reach for this register set at 16 MHz. A flip-flop of the kit dissipates about 41 fJ in its clock pin on every cycle (tt Liberty), 0.66 µW at 16 MHz, whether or not it changes, and a dlclkp_1 about 26 fJ, 0.42 µW. At 1 MS/s back to back, the live and busy clocks run on every edge, so the ten flops on them, the two gates that make them and the clock pins of the five group gates cost about 23 µW with their nets before any decision, sum or output switches. The best figure of the design as committed is 46.36 µW (build/logic/sig_flow2), and 41.09 µW with no clock tree under the gates.
