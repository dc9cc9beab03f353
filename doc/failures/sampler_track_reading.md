# Sampler tracking read inside the rst edge

The first sampler_track deck read the plates where the ladder's rst_buf crossed vdd/2. The reset switches are already off at that point, and the falling gate kicks the floating ladder nodes and, through the shunt halves, the plates by up to 6 mV at the top of the range. The first-cut sampler then read 0.31 LSB at tt, most of it the kick, which is charge injection of the resets and not tracking error. The deck now reads the plates and pins 1 ns before rst crosses vdd/2, ahead of the ladder's rst buffer, and the measurement refuses a run in which rst has already started to fall at that time. With the first-cut sampler on the extracted ladder the deck now reads 0.052 LSB at tt.
