# Logic pins left open in the macro's extraction

The first LVS of the macro found 53 nets more in the layout than in the schematic, one for every pin of the logic: each pin was a net of its own with no device. The flow writes the logic's pins to the GDS on the pin purpose only (69/16 for met2), which Magic's extraction does not take as metal, so neither the macro's labels at the bottom edge nor the core's pins at the top edge reached the logic's routes, which stop inside the pin shapes.

Fix: layout/fibsar.py draws every pin-purpose shape of the logic again as metal (69/20) in the macro's top cell, and the macro's LVS matches.
