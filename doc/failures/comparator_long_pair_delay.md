# Comparator decision time with the longer input pair

The first step of the re-centring lengthened the input pair from 1.25 um to 2 um (W/L 32/2, 64 um2 a device) and kept the 1 um tail. The schematic's decision time at ss_cold went from 8.16 ns to 11.8 ns, and a tail of 8 um brought it back to 8.2 ns. Once drawn, the same comparator took 13 ns at ss_cold, because the long pair limits the evaluation current and the drawn drain and latch wiring (about 15 fF a node) had to be discharged by it. The pair now reaches its area with width instead (W/L 48/1.33), which gives 8.7 ns at ss_cold on the extracted block with the tail at 16 um, the latch PMOS at 3 um and a stronger clock buffer and NAND pair.
