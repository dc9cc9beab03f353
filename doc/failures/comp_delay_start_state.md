# Decision bench starts with the wrong latch state at ff_cold

After the comparator was re-sized, `make crossings` gave no comp_decision at the ff_cold crossing (ff, 1.98 V, -40 C). The measure of the falling output found nothing, because outp of the second comparator was already low at the first clock edge. The deck asked for the opposite start state with .nodeset, but the operating point left both NAND outputs at 0.82 V, and the SR latch then fell into the state that the first decision should have set. The comparator itself decided correctly.

The deck now sets the start state of both SR latches with .ic, which holds it through the operating point. The same run then gives 2.18 ns at ff_cold, and the three corners of CI give the same decision times as before.
