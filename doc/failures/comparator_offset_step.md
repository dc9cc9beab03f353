# Time step too small in the offset ramp

The first comp_offset deck stopped with 'Timestep too small' during a latch decision. The deck now sets a maximum step of 2 ns on the transient.
