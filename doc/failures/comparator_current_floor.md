# Comparator current above its share of the goal

The comparator was to come down from about 13.4 uA to 5.4 uA in the converter at tt. The re-sized block takes 9.10 uA on an ammeter in the converter, and the levels run reads 19.84 uA for the analog total against the 16 uA goal.

The largest part of the charge drawn at each firing is the channel charge of the input pair. It forms when the tail turns on, leaves through the drains to vdd when the reset starts, and costs about 0.07 uA per um2 of pair at 12 firings a microsecond. The pair must keep about 53 um2 a device for the 0.8 mV offset sigma, which alone accounts for 3 to 4 uA. The clock buffer, with the tail and reset gates that it drives, takes about another microampere, and the drains, latch nodes and their wiring the rest. Halving the tail to 8/0.5 saved about 0.7 uA but missed the decision time at a crossing (Comparator with an 8 um tail misses its decision time at a crossing), and a 4/0.5 tail made the converter decide wrongly far more often (Comparator with a weak tail).

Without the pair, the rest of the block already takes about 5 uA, so 5.4 uA is out of reach by sizing alone while the offset budget holds.
