# Comparator offset from the drain reset devices

With minimum-size reset PMOS devices two mismatch samples of comp_offset exceeded 5 mV. When the tail turns on, the channel charge of the large input devices lifts the drains above vdd, the drain reset PMOS devices conduct backwards for a moment and their mismatch reaches the input. They are now drawn 1 um by 2 um, which cuts their threshold sigma from 15 mV to 4 mV and costs about 0.7 ns of decision time at ss_cold. The worst of the five samples is 1.445 mV against the row's 1.56 mV.
