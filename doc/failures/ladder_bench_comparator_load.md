# Weight bench loaded with the clocked comparator

With the real comparator on the summing nodes and clocked as in the converter, dac_weights read weights up to 1.9 LSB off. The comparator's input capacitance changes with its own state (its tail floats in reset and couples topp to topn) and with the residue, so the residue voltage away from zero no longer measures the ladder alone. The weight and droop benches load each summing node with one unit as the comparator's estimate. The decision threshold with the real comparator is shown by the levels and wake benches, whose codes are exact at the typical corner.
