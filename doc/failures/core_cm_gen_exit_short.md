# pre and doze shorted to vss at cm_gen's edge

The first extraction of fibsar_core failed LVS with pre and doze shorted to vss. With cm_gen on its side, pd, pre, doze and vdd leave its lower left edge on met4 verticals at a pitch of 0.8 um, and the met4 that tied cm_gen's vss line to its strap was placed 1 um from the line's end, 0.4 um from the pre exit and over the doze exit.

Fix: cm_gen's vss tie stands 6 um along its line, clear of the exits. `signoff extract` runs the match, so the short was found in seconds.
