# Extracted ladder nodes carry six times the estimated parasitic

The compensation pieces of fib_dac were sized for 6.2 fF on every ladder node, from two met3 bottom plates, a short wire and the reset switch junction. The first drawn array gives about 24.5 fF to quiet nets and 4 fF to the mirror node, so 32.6 fF in differential operation. Most of it is the fringe of the node's met2 track, which must run the full height of the array because the P and N units of each capacitor are interleaved, and of its met3 plates. With the pieces unchanged the extracted ladder's worst weight error was 0.75 to 1.04 LSB (`signoff run signoff/fib_dac.toml`, worst at ff_hot), against 0.4 LSB.

Doubling the pitch of the shields took off only 3 fF, and removing them took off 2 fF more while the mirror coupling grew, because the fringe to the substrate dominates. The shields stay at a pitch of 1.6 um, and the pieces are sized for the extracted parasitic (doc/ladder_parasitics.md).
