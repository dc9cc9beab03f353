# Input and reference interface

The input is sampled on the bottom plates of the ladder's own shunt capacitors, through the sampler's transmission gates, and the summing nodes are reset to vcm from cm_gen. When sampling ends, the sampled plates take their mid-scale state and each summing node moves by the input gain times (vref/2 − vin). An input common mode other than vref/2 therefore moves the common mode of the summing nodes away from vcm during the search, and the comparator and the ladder nodes work at that shifted level. vref drives the 48 half-unit reference switches of fib_dac. It draws no static current, only the charge that the switches move during the search, so the reference source sees a train of current pulses in every conversion.

| Pin | Condition | Value |
|---|---|---|
| vinp, vinn | input common mode | 0.5 V to 0.7 V, nominal 0.6 V (vref/2) |
| vinp, vinn | full-scale differential input | ±1.2 V (±0.6 V on each pin about the common mode) |
| vref | level | 1.2 V |
| vref | charge per conversion | 4.18 pC to 4.88 pC (4.54 pC at tt) |
| vref | average current at 1 MS/s | 4.18 µA to 4.88 µA |
| vref | source resistance | up to 1 kΩ, with no decoupling capacitor |

## Input common mode

Every other converter bench holds the input at a common mode of 0.6 V. The common_mode bench converts six DC levels at 0.5 V and then the same six at 0.7 V, back to back at 1 MS/s, with each input fed through 200 Ω. The levels are -126.3, -63.5, -0.3, 0.7, 40.5 and 125.7 LSB, which covers both ends of full scale, two code edges and two levels near zero. At the 0.5 V end the negative pin of the lowest level sits at -0.09 V, and at the 0.7 V end the positive pin of the highest level sits at 1.29 V.

tools/measure.py assigns each conversion to its end by the common mode of the input sources at its sampling instant, and prints the worst code error at each end. The row common_mode_code holds the worse of the two to the specification's code-error limit of 2 LSB at every corner.

| Corner | Worst error at 0.5 V | Worst error at 0.7 V | CPU time |
|---|---|---|---|
| tt | 1 LSB | 0 LSB | 129 s |
| ss_cold | 1 LSB | 1 LSB | 158 s |
| ff_hot | 0 LSB | 1 LSB | 132 s |

Every error of 1 LSB falls on the level at -63.5 LSB, which lies on a code edge, or on the lowest level at ss_cold, where the code is 1 in place of 2.

## Reference

The reference bench converts the same six levels at a common mode of vref/2 with vref fed from its source through 1 kΩ and no decoupling capacitor. The converter fixture's 10 Ω source resistor is raised to 1 kΩ in the deck's control block, and the measurement reads the resistance back from the mean drop across it over the mean current, so the row reference_source fails if the raise is lost. The charge is the vref current integrated from the first to the last valid edge, over whole conversion periods, divided by the number of periods. It is an average over the six codes of the bench.

| Corner | Worst code error | Charge per conversion | Average current | Lowest vref below 1.2 V | CPU time |
|---|---|---|---|---|---|
| tt | 1 LSB | 4.54 pC | 4.54 µA | 202 mV | 79 s |
| ss_cold | 1 LSB | 4.88 pC | 4.88 µA | 117 mV | 89 s |
| ff_hot | 1 LSB | 4.18 pC | 4.18 µA | 245 mV | 91 s |

vref dips by up to about 250 mV at the switching instants, yet the codes hold, because the redundant Fibonacci steps absorb the incomplete settling of the early decisions. The error of 1 LSB falls on the lowest level (code 1 in place of 2) at every corner, and on the highest (255 in place of 254) at tt and ff_hot. The row reference_code holds the worst code error to 2 LSB at every corner, and reference_charge reports the charge with no limit.

The mean current also drops the average vref by the source resistance times 4.9 µA at most, which is a gain error. At 1 kΩ that is 4.9 mV, or 0.52 LSB at full scale.

Copies of the reference deck with the source resistor at 2.2 kΩ and at 4.7 kΩ were run once outside CI at ss_cold and ff_hot. The worst code error stayed at 1 LSB in all four runs. At 4.7 kΩ the lowest vref was 326 mV below 1.2 V at ff_hot, and the highest level gave 255 in place of 254 at both corners, as the gain error grows. These runs are not rows, so the source resistance stated for the converter stays at 1 kΩ. A decoupling capacitor at vref was not simulated.

## Runs

Every figure above, except those of the copies with a larger source resistor, comes from the common_mode and reference runs of `bash .ci/run` on a clean clone of commit da9b1d5 on 8 cores, one run per bench and corner. The benches run the drawn core's flat extraction, with sar_ctrl as its RTL in Icarus through d_cosim. The codes of each conversion were read from the runs' waveform files with tools/measure.py. The copies with 2.2 kΩ and 4.7 kΩ were run on commit 23746bb, with fib_dac and the sampler extracted and the comparator and cm_gen as schematics, and were not run again on the drawn core. The CPU times are ngspice's analysis times.

## Power-down release

pd is released asynchronously and reaches two places in sar_ctrl: the power gate (the kit's clock-gating cell sky130_fd_sc_hd__dlclkp_1, whose GATE is the inverse of pd) and the asynchronous set or reset of every flip-flop. While pd is high the gate holds the live clock low. A release is counted at the first rising clk edge that the gate passes, and pre falls on the third counted edge, two cycles later. A start held high through the release begins the first conversion on the edge after pre falls.

The gate decides which edge counts a release. A release that meets the gate's setup time on GATE is counted at that edge, and one that meets its hold time is counted at the next. The flip-flops on the live clock (hold_off, busy, dozing and waking) receive their clock through the gate and its tree, so at the pins their recovery times are shorter than the gate's setup time, and their removal times never apply, because the gate has held their clock low through the edge before a counted release. The table gives these times at the pd and clk pins of sar_ctrl, before a rising clk edge.

| Liberty corner | Counted at the edge if released at least | Counted at the next edge if released later than | Recovery of the live-clock flip-flops |
|---|---|---|---|
| ss_n40C_1v60 | 2.10 ns before it | 1.84 ns before it | 0.67 ns before it |
| tt_025C_1v80 | 0.96 ns before it | 0.83 ns before it | 0.27 ns before it |
| ff_100C_1v95 | 0.61 ns before it | 0.52 ns before it | 0.15 ns before it |

A release must therefore come at least 2.10 ns before a rising clk edge to be counted at it, a recovery time set by the slow corner. A release inside the window is counted at that edge or at the next one. The precharge then ends on one of two edges a cycle apart, and the first code of a start held high arrives one cycle (62.5 ns) earlier or later with it. pre stays high for two to three cycles after any release.

Inside the window the gate's latch can also pass a shortened clock pulse to the live clock. The only bit that such a pulse can change is the low bit of hold_off, which then settles at either value and gives the same shift of one cycle. The other flip-flops on the live clock have their reset values at their inputs while the precharge runs, and the busy gate stays closed, so no short pulse reaches clkc or the conversion registers, and the first code is correct whichever edge counted the release.

The logic bench shows both outcomes in its case "pd released close to a rising clk edge" (benches/logic/sar_ctrl_tb.sv). It releases pd 0.1 ns before a rising edge, on the edge, and 0.1 ns after it, with start held high, and checks the edge on which pre falls, every control and the code and raw decisions of the first conversion, and that no gated clock or clkc pulse is shorter than half a period while the live clock rises only with clk. The bench's gates and flip-flops have no delay, so its window sits at the edge itself. The release before the edge is counted there and pre falls on the second edge after it. The release after the edge is counted at the next one and pre falls on the third. Icarus counts the release on the edge at that edge. `python3 tools/logic.py` gives failures = 0 and unknown_outputs = 0, and tests/test_release.py checks these edges and that a power gate without its latch fails the case.

The kit's Liberty tables that these times come from are listed below, each as the range over the slews of its table (0.01 ns to 1.5 ns at the clock and at the constrained pin). They are the rise_constraint tables of the timing groups recovery_rising and removal_rising on RESET_B (dfrtp_1) and SET_B (dfstp_1), recovery_falling and removal_falling on RESET_B (dfrtn_1, clocked on CLK_N), and setup_rising and hold_rising on GATE (dlclkp_1), in the files sky130_fd_sc_hd__ss_n40C_1v60.lib, sky130_fd_sc_hd__tt_025C_1v80.lib and sky130_fd_sc_hd__ff_100C_1v95.lib of sky130A/libs.ref/sky130_fd_sc_hd/lib. These four cells are the only flip-flops and clock gates of the routed netlist. A negative recovery time lets the release follow the clock edge at the cell's pins.

| Cell and pin | Time | ss_n40C_1v60 | tt_025C_1v80 | ff_100C_1v95 |
|---|---|---|---|---|
| dfrtp_1 RESET_B | recovery | −2.170 to 1.485 ns | −0.503 to 0.169 ns | −0.252 to 0.146 ns |
| dfrtp_1 RESET_B | removal | 0.685 to 4.389 ns | 0.301 to 0.937 ns | 0.192 to 0.593 ns |
| dfstp_1 SET_B | recovery | −1.800 to 0.595 ns | −0.375 to −0.084 ns | −0.260 to −0.090 ns |
| dfstp_1 SET_B | removal | −0.542 to 1.815 ns | 0.105 to 0.389 ns | 0.102 to 0.274 ns |
| dfrtn_1 RESET_B | recovery | −3.235 to 1.216 ns | −0.796 to 0.069 ns | −0.484 to 0.074 ns |
| dfrtn_1 RESET_B | removal | 0.949 to 5.499 ns | 0.411 to 1.252 ns | 0.261 to 0.826 ns |
| dlclkp_1 GATE rising | setup | −0.654 to 1.688 ns | 0.042 to 0.324 ns | 0.069 to 0.266 ns |
| dlclkp_1 GATE rising | hold | −1.547 to 0.698 ns | −0.265 to −0.013 ns | −0.158 to −0.041 ns |

At the routed netlist's slews the gate's setup time on a rising GATE is 0.440 ns, 0.187 ns and 0.099 ns at the three corners. The pin figures of the first table add the paths from pd and clk to these pins. They come from a run of flow/run.sh at commit b4ff7b3 (routed netlist, same figures as the flow bench) and an OpenROAD session on its 6_final.odb with the corner's Liberty, 6_final.sdc and 6_final.spef, the input delay of pd set to 0 and `report_checks -fall_from [get_ports pd]` to power_gate/GATE (max and min) and to the set and reset pins of the four live-clock flip-flops (max). The constraint file's derates and drivers are included.
