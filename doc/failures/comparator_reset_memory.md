# Comparator memory from an incomplete reset

With the larger input pair and the drawn wiring, the 1 um drain reset PMOS left both drains about 0.3 V below vdd at the next rising clock edge at ss_cold, and 0.14 V apart, depending on the last decision. The extracted block then read -5 mV of offset at ss_cold with no mismatch, while tt and ff_hot read under 0.1 mV. The four reset PMOS are now 3 um wide at the same 2 um length, the drains reach vdd within 5 mV before the edge, and the offset at ss_cold is 0.01 mV.
