# Precharge turn-off kick on vcm

When pre fell, the precharge NMOS opened one inverter delay after the PMOS, so the lower half of the precharge divider pulled vcm down alone for a moment. vcm dropped 11 mV at the typical corner, and its error at the first sampling instant was 6.2 mV. An always-on pass gate in the PMOS path now matches the extra inverter delay. The kick is about 1 mV at tt and 4 mV at ss_cold.
