# Ladder node parasitics

Every ladder node of fib_dac is drawn alike. A node joins two met3 bottom plates of its own column, the top plates of its shunt halves and of the next column's group, its compensation finger rows and one met2 track in the channel beside its column. That track runs the full height of the array between two vss shields and ends at the node's reset switch above the array. The summing nodes topp and topn run in the centre channel in the same way and touch top plates only.

## Extracted figures

The table below was printed by `python3 layout/parasitics.py build/extracted/fib_dac.spice`, after `make layout` and `signoff extract signoff/fib_dac.toml fib_dac`. It comes from the extracted layout (Magic, capacitance only) with the finger pieces of 7.4 um and 3.8 um. With `--csv` the script prints the same rows as comma-separated values.

| Column | Contents |
|---|---|
| ground_ff | coupling to nets that hold still during a conversion (vss, vdd, vref, vcm, rst_buf, trk_buf, trk_inv) |
| mirror_ff | coupling to the same node of the other side |
| ladder_ff | coupling to the other ladder nodes and summing nodes: the edge capacitance of the units between them and the finger pieces |
| other_ff | coupling to drive lines and logic, mostly the edge capacitance of the shunt halves |
| total_ff | the sum of the four |
| estimate_ff | the estimate of the first schematic for the node |

| node | ground_ff | mirror_ff | ladder_ff | other_ff | total_ff | estimate_ff |
|---|---|---|---|---|---|---|
| e1p | 27.91 | 3.31 | 100.27 | 11.83 | 143.32 | 5.00 |
| e2p | 27.89 | 3.31 | 100.27 | 11.86 | 143.33 | 5.00 |
| e3p | 27.89 | 3.31 | 100.27 | 11.86 | 143.33 | 5.00 |
| e4p | 27.89 | 3.31 | 100.27 | 11.86 | 143.33 | 5.00 |
| e5p | 27.89 | 3.31 | 100.27 | 11.86 | 143.33 | 5.00 |
| e6p | 77.89 | 3.31 | 50.24 | 11.88 | 143.32 | 5.00 |
| o1p | 28.71 | 2.94 | 75.46 | 11.83 | 118.94 | 5.00 |
| o2p | 27.83 | 2.94 | 100.26 | 11.86 | 142.89 | 5.00 |
| o3p | 27.83 | 2.94 | 100.26 | 11.86 | 142.89 | 5.00 |
| o4p | 27.83 | 2.94 | 100.26 | 11.86 | 142.89 | 5.00 |
| o5p | 27.83 | 2.94 | 100.26 | 11.86 | 142.89 | 5.00 |
| o6p | 23.98 | 2.27 | 50.24 | 11.86 | 88.34 | 5.00 |
| e1n | 28.80 | 3.31 | 100.24 | 12.06 | 144.41 | 5.00 |
| e2n | 28.74 | 3.31 | 100.27 | 12.09 | 144.41 | 5.00 |
| e3n | 28.74 | 3.31 | 100.27 | 12.09 | 144.41 | 5.00 |
| e4n | 28.74 | 3.31 | 100.27 | 12.09 | 144.41 | 5.00 |
| e5n | 28.74 | 3.31 | 100.27 | 12.09 | 144.41 | 5.00 |
| e6n | 78.99 | 3.31 | 50.03 | 12.08 | 144.41 | 5.00 |
| o1n | 29.10 | 2.94 | 75.41 | 12.06 | 119.52 | 5.00 |
| o2n | 28.18 | 2.94 | 100.26 | 12.09 | 143.48 | 5.00 |
| o3n | 28.18 | 2.94 | 100.26 | 12.09 | 143.48 | 5.00 |
| o4n | 28.18 | 2.94 | 100.26 | 12.09 | 143.48 | 5.00 |
| o5n | 28.18 | 2.94 | 100.26 | 12.09 | 143.48 | 5.00 |
| o6n | 24.26 | 2.27 | 50.02 | 12.07 | 88.63 | 5.00 |
| topp | 19.83 | 1.71 | 75.31 | 0.00 | 96.84 | 5.00 |
| topn | 19.76 | 1.71 | 75.54 | 0.01 | 97.02 | 5.00 |
spread_ff = 6.89

## Reading the table

In differential operation a node sees its ground coupling plus twice its mirror coupling, about 34.5 fF on e1 to e5 and o2 to o5, against the 5 fF that the first schematic estimated. Most of it is the fringe of the node's met2 track, which must run the full height of the array because the P and N units of each capacitor are interleaved, and of its two met3 plates. Each node's ladder coupling holds the edge capacitance of its series units (about 13 fF on each side) and the finger piece of about 37 fF to its neighbour. The edge capacitance of the shunt halves (other_ff, about 12 fF) balances that of the series units, so only the ground and mirror coupling need a piece.

e6 reads about 50 fF higher to ground, because its termination units and their finger piece have their other plate on vss. o6 sits about 4 fF below the other nodes, because no column lies beyond it. o6 carries the weight that is never switched, and its deficit moves the odd weights by under 0.05 u. The P and N sides agree within 1 fF.

## Weights

`signoff sim signoff/fibsar.toml ladder_extracted --corner tt,ss_cold,ff_hot` on the extracted fib_dac with the comparator as the load gives these worst figures. Each row of the table is a layout of the compensation pieces.

| Compensation pieces | Corner | weight_error_lsb | worst_sum_lsb |
|---|---|---|---|
| MIM, w=1 l=2.55 (odd coupling l=1.2), sized for 6.2 fF | tt, ss_cold, ff_hot | 0.75 to 1.04 | |
| MIM, w=1 l=16.5 (odd coupling l=7.95), sized on this extraction | tt | 0.033 | 0.140 |
| | ss_cold | 0.248 | 1.239 |
| | ff_hot | 0.246 | 1.304 |
| met1 and met2 fingers, 7.4 um (odd coupling 3.8 um) | tt | 0.033 | 0.123 |
| | ss_cold | 0.039 | 0.133 |
| | ff_hot | 0.041 | 0.137 |

The MIM pieces move with the kit's MIM corner while the wiring parasitic that they cancel does not, which leaves 0.25 LSB at both extremes (doc/failures/ladder_mim_pieces.md). The finger pieces are wiring like the parasitic, so the weights hold over the corners.
