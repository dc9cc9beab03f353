# Ladder node parasitics

Every ladder node of fib_dac is drawn alike. A node joins two met3 bottom plates of its own column, the top plates of its shunt halves and of the next column's group, and one met2 track in the channel beside its column. That track runs the full height of the array between two vss shields and ends at the node's reset switch above the array. The summing nodes topp and topn run in the centre channel in the same way and touch top plates only.

## Extracted figures

The table below was printed by `python3 layout/parasitics.py build/extracted/fib_dac.spice`, after `make layout` and `signoff extract signoff/fib_dac.toml fib_dac`. It comes from the extracted layout (Magic, capacitance only, typical values). With `--csv` the script prints the same rows as comma-separated values.

| Column | Contents |
|---|---|
| ground_ff | coupling to nets that hold still during a conversion (vss, vdd, vref, vcm, rst_buf, trk_buf, trk_inv) |
| mirror_ff | coupling to the same node of the other side |
| ladder_ff | coupling to the other ladder nodes and summing nodes, mostly the edge capacitance of the units between them |
| other_ff | coupling to drive lines and logic, mostly the edge capacitance of the shunt halves |
| total_ff | the sum of the four |
| estimate_ff | the schematic's former estimate for the node |

| node | ground_ff | mirror_ff | ladder_ff | other_ff | total_ff | estimate_ff |
|---|---|---|---|---|---|---|
| e1p | 24.56 | 4.01 | 24.16 | 11.82 | 64.55 | 5.00 |
| e2p | 24.47 | 4.01 | 24.18 | 11.85 | 64.51 | 5.00 |
| e3p | 24.47 | 4.01 | 24.18 | 11.85 | 64.51 | 5.00 |
| e4p | 24.47 | 4.01 | 24.18 | 11.85 | 64.51 | 5.00 |
| e5p | 24.47 | 4.01 | 24.18 | 11.85 | 64.51 | 5.00 |
| e6p | 36.48 | 4.01 | 12.15 | 11.87 | 64.50 | 5.00 |
| o1p | 24.21 | 3.60 | 18.29 | 11.82 | 57.92 | 5.00 |
| o2p | 24.20 | 3.64 | 24.18 | 11.85 | 63.87 | 5.00 |
| o3p | 24.20 | 3.64 | 24.18 | 11.85 | 63.87 | 5.00 |
| o4p | 24.20 | 3.64 | 24.18 | 11.85 | 63.87 | 5.00 |
| o5p | 24.20 | 3.64 | 24.18 | 11.85 | 63.87 | 5.00 |
| o6p | 22.85 | 2.76 | 12.15 | 11.84 | 49.60 | 5.00 |
| e1n | 25.00 | 4.01 | 24.12 | 12.01 | 65.14 | 5.00 |
| e2n | 24.90 | 4.01 | 24.14 | 12.04 | 65.09 | 5.00 |
| e3n | 24.90 | 4.01 | 24.14 | 12.04 | 65.09 | 5.00 |
| e4n | 24.90 | 4.01 | 24.14 | 12.04 | 65.09 | 5.00 |
| e5n | 24.90 | 4.01 | 24.14 | 12.04 | 65.09 | 5.00 |
| e6n | 37.02 | 4.01 | 12.02 | 12.05 | 65.09 | 5.00 |
| o1n | 24.51 | 3.60 | 18.22 | 12.01 | 58.35 | 5.00 |
| o2n | 24.49 | 3.64 | 24.14 | 12.04 | 64.31 | 5.00 |
| o3n | 24.49 | 3.64 | 24.14 | 12.04 | 64.31 | 5.00 |
| o4n | 24.49 | 3.64 | 24.14 | 12.04 | 64.31 | 5.00 |
| o5n | 24.49 | 3.64 | 24.14 | 12.04 | 64.31 | 5.00 |
| o6n | 22.75 | 2.76 | 12.02 | 12.02 | 49.55 | 5.00 |
| topp | 13.93 | 2.23 | 18.21 | 0.00 | 34.37 | 5.00 |
| topn | 14.39 | 2.23 | 18.26 | 0.01 | 34.89 | 5.00 |
spread_ff = 4.74

## Reading the table

In differential operation a node sees its ground coupling plus twice its mirror coupling, about 32.6 fF on e1 to e5 and o2 to o5. That is six times the estimate that the compensation pieces were sized for (6.2 fF with the reset switch junction). The spread printed last is the range of that differential figure over the ladder nodes. e6 is left out of it, because its termination units carry their bottom plates on vss and their edge capacitance (about 12 fF) reads as ground. That edge is the same one that every series unit carries to its neighbour, so e6 matches the others.

o6 sits 4.7 fF below the other nodes, because no column lies beyond it and its channel borders the dummy ring. o1 carries one coupling unit where the other nodes carry two, so its ladder coupling is one unit edge lower. The P and N sides agree within 0.5 fF.

The ladder_weights row of signoff/fib_dac.toml holds the extracted ladder with the present compensation pieces (w=1, l=2.55 and l=1.2) at 0.75 to 1.04 LSB (`signoff run signoff/fib_dac.toml`, worst at ff_hot), against a limit of 0.4 LSB. A run outside the project on a copy of the layout and schematic with pieces of l=14.1 and l=7.0 (w=1) gave 0.181 LSB at tt, 0.147 LSB at ss_cold and 0.395 LSB at ff_hot.
