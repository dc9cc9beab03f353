# Comparator with an 8 um tail misses its decision time at a crossing

The comparator was re-sized with its tail halved to 8/0.5 to save current. signoff/comparator.toml passed with 8.52 ns at ss_cold, but `make crossings` gave 10.18 ns at the ss_cold crossing with low R and C (ss, 1.62 V, -40 C), over the 10 ns of comp_decision, and 9.84 ns at fs_cold. The low capacitance of that corner shrinks the bench's summing-node capacitors, so the pair's kick pulls the input common mode further down and the pair integrates more slowly.

The tail is back at 16/0.5, which costs about half a microampere. The decision then takes 9.79 ns at ss_cold with low R and C, 9.42 ns at fs_cold and 8.11 ns at ss_cold on the extracted block.
