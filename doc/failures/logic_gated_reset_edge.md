# Flops behind a closed gate never reset in simulation

The first logic bench run with the power gate in place counted 313842 failures, with every output at x from the start. The bench declared pd as `logic pd = 1'b1`, so pd was high from time zero without an edge, and the flops only reset on `posedge pd`. Before the gate, the free-running clock reached every flop while pd was high and the reset branch ran at the first edge. With the clock stopped in power-down, no edge arrived and the flops stayed unknown. Hardware resets on the level of pd, so the design is unchanged. The bench now raises pd from unknown at 1 ns, as the reset test and the converter's d_cosim inputs already do.
