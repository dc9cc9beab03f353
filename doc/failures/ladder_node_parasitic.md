# Extracted ladder nodes carry six times the estimated parasitic

The compensation pieces of fib_dac were sized for 6.2 fF on every ladder node, from two met3 bottom plates, a short wire and the reset switch junction. The first drawn array gives about 24.5 fF to quiet nets and 4 fF to the mirror node, so 32.6 fF in differential operation (doc/ladder_parasitics.md). Most of it is the node's met2 track, which must run the full height of the array because the P and N units of each capacitor are interleaved, and its coupling to the vss shields on both sides. With the pieces unchanged the extracted ladder's worst weight error is 0.75 to 1.04 LSB (`signoff run signoff/fib_dac.toml`, worst at ff_hot), against 0.4 LSB.

Because every node carries nearly the same p, the fix is to size the pieces for the extracted p. A copy of the layout and schematic with pieces of w=1 and l=14.1 (odd coupling l=7.0) gave 0.181, 0.147 and 0.395 LSB at tt, ss_cold and ff_hot, which meets the row with no margin at ff_hot. Narrower tracks (0.2 um in place of 0.4 um) took off 2.7 fF. The row stays open until the pieces are retuned in circuits/fib_dac.sp and layout/draw.py together.
