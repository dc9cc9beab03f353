# Offset of the first comparator layout

The first layout of the comparator placed the input fingers ABBA, mirrored the other rows, and ran each net on one met2 bus across the block, with the P and N nets of a pair on neighbouring levels. The extracted block with no mismatch gave 1 mV to 5 mV of offset, against 0.05 mV for the schematic. The P and N drains differed by 1 fF to ground and the latch nodes by 0.7 fF, because each bus had other neighbours and other straps crossing it. Adding 1 fF to one drain of the extracted netlist moved the offset by 1.6 mV.

Every P/N net now runs on half-buses: a level that holds a net left of the axis holds its partner right of it, and each net has a met3 spine on both sides, placed as the mirror of its partner's. A joiner between vss or vdd shields ties the two spines of a net. The input fingers run ABBA left of the tail and BAAB right of it, so the right half is the mirror of the left with P and N exchanged and both devices keep a common centroid. The P and N nets of the extracted block now agree within 0.05 fF.
