# Drawn core

Before the core was drawn, the nets between the blocks were modelled as ground capacitance from the floorplan, 0.4 fF to 40 fF a net along straight chains through the ports. The drawn core (layout/fibsar_core.py) carries every route to the logic's pins with its vss shields, and every converter bench now simulates its flat extraction, which holds the routes' capacitance to ground, their coupling to one another and their coupling into the blocks. The routes are longer and more heavily loaded than the estimate, because clkc and cmp go round fib_dac (600 um and 616 um, about 87 fF and 89 fF), pd, pre and doze follow them (700 um, 124 fF to 144 fF), and the bottom-plate pairs run under fib_dac between vss tracks (195 um to 302 um, 32 fF to 60 fF). Floorplan lists every route.

Both columns below come from `bash .ci/run` on a clean clone with an empty HOME on 8 cores: the estimated wiring from commit b4ff7b3 (doc/core_runs/estimated_wiring_b4ff7b3.csv) and the drawn core from commit da9b1d5 (doc/core_runs/drawn_core_da9b1d5.csv), each the values.csv of signoff/fibsar.toml. Every figure comes from the extracted layout with the logic as its RTL, except the logic's own rows, which come from the routed netlist.

| Row | Corner | Estimated wiring | Drawn core |
|---|---|---|---|
| sine_sndr | tt | 49.24 dB | 49.31 dB |
| sine_sndr | ss_cold | 48.81 dB | 48.94 dB |
| sine_sndr | ff_hot | 49.13 dB | 49.28 dB |
| model_sine_agreement | tt, ss_cold, ff_hot | 0.09, 0.36, 0.16 dB | 0.16, 0.20, 0.31 dB |
| wake_code | every corner | 0 LSB | 0 LSB |
| wake_time | every corner | 1076.4 ns | 1076.4 ns |
| vcm_error_levels | tt, ss_cold, ff_hot | 4.74, 2.88, 7.85 mV | 5.00, 4.15, 7.47 mV |
| vcm_error_wake | tt, ss_cold, ff_hot | 1.73, 6.99, 7.61 mV | 2.28, 8.25, 6.63 mV |
| supply_current | tt | 19.85 uA | 20.75 uA |
| reference_charge | tt, ss_cold, ff_hot | 4.21, 4.56, 3.86 pC | 4.54, 4.88, 4.18 pC |
| comp_decision | tt, ss_cold, ff_hot | 3.53, 8.11, 2.29 ns | 3.95, 9.00, 2.58 ns |
| sampler_tracking | tt, ss_cold, ff_hot | 0.0138, 0.0607, 0.0090 LSB | 0.0168, 0.0738, 0.0111 LSB |
| dc_levels_mismatch, comp_offset | tt, 5 samples | 0 LSB, 1.478 mV | 1 LSB, 1.193 mV |
| logic_leakage | ff_100C_1v95 | 2.412 uA | 2.618 uA |
| flow_slack_slow, flow_slack_fast | slow and fast Liberty | 0.167, 0.111 ns | 0.237, 0.125 ns |
| logic_power | tt Liberty | 46.36 uW | 51.62 uW |

The worst code errors did not move at the corners: the DC levels, wake and idle conversions read 0 LSB and the common-mode and reference benches 1 LSB, before and after, and the transistor sine moved by at most 0.15 dB. One of the five mismatch samples of dc_levels now reads 1 LSB, against 0 LSB before. The guard ring changed the order in which Magic numbers the comparator's devices, so the fixed-seed mismatch draws fall on other devices (comp_offset's worst sample went from 1.478 mV to 1.193 mV with no change of the comparator's circuit), and the samples are new draws rather than the same ones on new wiring. The supply current rose by 0.9 uA, of which 0.3 uA is vref's, because vref charges the bottom-plate routes with every move of a ladder node (0.32 pC more a conversion). The rest is vdd's, mostly the comparator's latch driving cmp's route. vcm at the sampling instants moved by up to 1.3 mV either way and stays within its 10 mV row.

comp_decision is now timed with the drawn loads on the comparator's output and clock (94 fF and 86 fF, in place of a 5 fF estimate) and reads 9.00 ns at ss_cold against its 10 ns row. The comparator's own configuration keeps its 9 ns bar on the 5 fF estimate, so the 1 ns that it held in hand is the drawn route's. sampler_tracking rose because the bench's bottom-plate loads went from 3 fF to the drawn routes' 32 fF to 60 fF. The constraints now give each port that faces the core its drawn load, and the logic's power rose by 5.3 uW with them. The flow's slack moved with the new netlist and stays positive at both Liberty corners.
