# Lone via pads of the core's routes

The first DRC of fibsar_core failed on 48 met3 pads and 2 met4 pads under the minimum area of 0.24 um2, on via3 and via4 cuts a grid step too long, and on met2 that did not enclose via2 at the core's pins. The via stacks of the kit primitives have 0.4 um pads, which are fine on a line of the same metal but too small alone, as at a sampler stub or a pin where the route changes metal twice. The straps' vias were centred on a height half a grid step off, so their cuts were snapped to 0.205 um and 0.805 um. The summing-node jog was drawn on met3, which left a lone met4 pad at its start.

Fix: a stack of 0.5 um met3 and met4 pads at every stub and pin, 0.4 um of met2 at each pin, strap heights snapped to the grid before the cuts are drawn, and the summing-node jog on met4 as planned. KLayout and Magic then report no error.
