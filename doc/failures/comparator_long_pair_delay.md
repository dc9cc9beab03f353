# Comparator decision time with the longer input pair

The first step of the re-centring lengthened the input pair from 1.25 um to 2 um (64 um2 a device) and kept the 1 um tail. The decision time at ss_cold went from 8.16 ns to 11.8 ns, because the narrow tail limits the current that discharges the larger gate and drain charge. A reset PMOS of twice the length on the drains changed the worst offset sample by less than 0.05 mV, so the reset devices stay at 1 um by 2 um. The tail is now 8 um wide and the NMOS latch pair 6 um, which gives 8.2 ns at ss_cold. The noise estimate at tt moved only from 0.16 mV to 0.17 mV, because the integration window is now set mostly by the latch.
