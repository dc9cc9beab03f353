# Guard ring implant spacing in the sampler

The first guard ring around the sampler stood 0.5 um clear of the block's outermost shape. Its p+ implant then lay 0.375 um from the implants of the edge taps of the device rows, and KLayout's deck reported psdm.1 (0.38 um) at three places on the left edge.

Fix: the ring stands 0.6 um clear of the outermost shape in both the sampler and the comparator, which both configurations pass in DRC.
