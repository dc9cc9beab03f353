# Input and reference interface

The input is sampled on the bottom plates of the ladder's own shunt capacitors, through the sampler's transmission gates, and the summing nodes are reset to vcm from cm_gen. When sampling ends, the sampled plates take their mid-scale state and each summing node moves by the input gain times (vref/2 − vin). An input common mode other than vref/2 therefore moves the common mode of the summing nodes away from vcm during the search, and the comparator and the ladder nodes work at that shifted level. vref drives the 48 half-unit reference switches of fib_dac. It draws no static current, only the charge that the switches move during the search, so the reference source sees a train of current pulses in every conversion.

| Pin | Condition | Value |
|---|---|---|
| vinp, vinn | input common mode | 0.5 V to 0.7 V, nominal 0.6 V (vref/2) |
| vinp, vinn | full-scale differential input | ±1.2 V (±0.6 V on each pin about the common mode) |
| vref | level | 1.2 V |
| vref | charge per conversion | 3.72 pC to 4.42 pC (4.07 pC at tt) |
| vref | average current at 1 MS/s | 3.72 µA to 4.42 µA |
| vref | source resistance | up to 1 kΩ, with no decoupling capacitor |

## Input common mode

Every other converter bench holds the input at a common mode of 0.6 V. The common_mode bench converts six DC levels at 0.5 V and then the same six at 0.7 V, back to back at 1 MS/s, with each input fed through 200 Ω. The levels are -126.3, -63.5, -0.3, 0.7, 40.5 and 125.7 LSB, which covers both ends of full scale, two code edges and two levels near zero. At the 0.5 V end the negative pin of the lowest level sits at -0.09 V, and at the 0.7 V end the positive pin of the highest level sits at 1.29 V.

tools/measure.py assigns each conversion to its end by the common mode of the input sources at its sampling instant, and prints the worst code error at each end. The row common_mode_code holds the worse of the two to the specification's code-error limit of 2 LSB at every corner.

| Corner | Worst error at 0.5 V | Worst error at 0.7 V | CPU time |
|---|---|---|---|
| tt | 1 LSB | 0 LSB | 110 s |
| ss_cold | 1 LSB | 1 LSB | 109 s |
| ff_hot | 0 LSB | 1 LSB | 120 s |

Every error of 1 LSB falls on the level at -63.5 LSB, which lies on a code edge, or on the lowest level at ss_cold, where the code is 1 in place of 2.

## Reference

The reference bench converts the same six levels at a common mode of vref/2 with vref fed from its source through 1 kΩ and no decoupling capacitor. The converter fixture's 10 Ω source resistor is raised to 1 kΩ in the deck's control block, and the measurement reads the resistance back from the mean drop across it over the mean current, so the row reference_source fails if the raise is lost. The charge is the vref current integrated from the first to the last valid edge, over whole conversion periods, divided by the number of periods. It is an average over the six codes of the bench.

| Corner | Worst code error | Charge per conversion | Average current | Lowest vref below 1.2 V | CPU time |
|---|---|---|---|---|---|
| tt | 1 LSB | 4.07 pC | 4.07 µA | 197 mV | 54 s |
| ss_cold | 1 LSB | 4.42 pC | 4.42 µA | 118 mV | 75 s |
| ff_hot | 1 LSB | 3.72 pC | 3.72 µA | 249 mV | 78 s |

vref dips by up to about 250 mV at the switching instants, yet the codes hold, because the redundant Fibonacci steps absorb the incomplete settling of the early decisions. The error of 1 LSB falls on the lowest level (code 1 in place of 2) at every corner. The row reference_code holds the worst code error to 2 LSB at every corner, and reference_charge reports the charge with no limit.

The mean current also drops the average vref by the source resistance times 4.4 µA at most, which is a gain error. At 1 kΩ that is 4.4 mV, or 0.47 LSB at full scale.

Copies of the reference deck with the source resistor at 2.2 kΩ and at 4.7 kΩ were run once outside CI at ss_cold and ff_hot. The worst code error stayed at 1 LSB in all four runs. At 4.7 kΩ the lowest vref was 326 mV below 1.2 V at ff_hot, and the highest level gave 255 in place of 254 at both corners, as the gain error grows. These runs are not rows, so the source resistance stated for the converter stays at 1 kΩ. A decoupling capacitor at vref was not simulated.

## Runs

Every figure above comes from `signoff sim signoff/fibsar.toml BENCH --corner CORNER` on the decks benches/common_mode.sp and benches/reference.sp of commit 23746bb, one run per bench and corner, run outside CI. The benches are mixed: fib_dac and the sampler as extracted layouts, the comparator and cm_gen as transistor schematics, and sar_ctrl as its RTL in Icarus through d_cosim. The CPU times are ngspice's analysis times.
