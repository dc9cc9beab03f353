# Transistor sine loses 1.6 dB with the drawn comparator and the floorplan's wire loads

The first clean-clone CI run with all four blocks extracted (commit 5dabb16) gave a transistor sine of 47.39 dB at ff_hot against 48.97 dB from the model on the same input, so model_sine_agreement read 1.58 dB against its 1.5 dB row. Before the comparator was re-centred and the core's wire loads were taken from the floorplan, the same bench gave 48.95 dB at ff_hot. The other corners lost 0.7 dB (tt) and 1.0 dB (ss_cold) and stay within the row.

Copies of that commit were run once each with `signoff sim signoff/fibsar.toml sine --corner ff_hot`:

| Copy | Transistor sine | Model | Difference |
|---|---|---|---|
| core wire loads as before the floorplan (bottom plates 3 fF, vcm 30 fF, no load on the logic's nets) | 48.88 dB | 48.97 dB | 0.09 dB |
| cm_gen as the former schematic (10 uA divider) | 47.57 dB | 48.97 dB | 1.40 dB |
| comparator as the former schematic (32/1.25 pair) | 49.17 dB | 48.97 dB | 0.20 dB |
| the floorplan's loads without the 24 fF on cmp | 46.68 dB | 48.97 dB | 2.29 dB |

The loss therefore comes from the re-centred comparator together with the floorplan's loads, and from neither alone. Removing the load on cmp made the loss larger, not smaller, so the figure moves by more than half a dB with a small change of timing at the comparator's output. Which of the other loads acts on it (the 24 fF on clkc or the unequal bottom-plate loads of the P and N sides) was not isolated. The model sees no part of it, because its comparator parameters come from the comparator benches, which carry none of the core's wire loads.

No fix is made yet. model_sine_agreement stands in signoff/pending, and sine_sndr holds at 47.39 dB against the specification's 44 dB.
