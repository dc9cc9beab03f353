# Device bypass in the converter decks

Device bypass (`.option bypass=1`) skips the evaluation of a device whose terminals have barely moved since its last one. In the levels deck at tt it cut the analysis time by 20 % for 0.08 % on the supply current, so it was tried in the levels, common mode, reference and sine decks. In a full sign-off of fibsar it saved only 8 % of the bench CPU, and the transistor sine fell from 49.24 dB to 47.30 dB at tt and from 48.81 dB to 47.26 dB at ss_cold, while the model on the same input did not move. model_sine_agreement missed its 1.5 dB row at 1.91 dB, reference_code rose from 1 to 2 LSB at tt, and one mismatch sample of dc_levels gave a 1 LSB error. A skipped comparator device near its trip point decides against a residue of a fraction of an LSB.

Fix: bypass is left out of every deck. The cut is listed with the others that were not kept in CPU times.
