# Clock tree larger than the logic it clocks

The first routed netlist with clock gating drew 162.5 µW at 1 MS/s from its gate-level activity, against 88.6 µW before gating, and 132 µW of it was the clock network. The stock clock tree synthesis placed a clkbuf_16 root and leaf buffers on each of the 16 gated clock nets, most with two sinks, and then added delay buffers to balance the latency under every clock gate: 67 clkbuf_16 in all. With clkbuf_1 alone the same balancing still placed 97 buffers (72.9 µW, 34 µW in clock buffers). The flow now gives clock tree synthesis clkbuf_1 as root and tree buffer and turns off the insertion-delay balancing (-no_insertion_delay), which leaves 42 clock buffers, and the hold repair covers the skew between the gated nets.
