# Kit cells flagged by Magic in the macro

The first DRC of the macro failed only on Magic's licon.8a (poly overlap of a poly contact under 0.08 um in one direction), at three places inside the kit's own layout of sky130_fd_sc_hd__buf_16 and sky130_fd_sc_hd__a2111oi_0, which the flow had placed in the logic. KLayout's deck passed the same GDS.

Fix: flow/config.mk adds both cells to the flow's DONT_USE_CELLS, and the macro then passes both decks.
