# First DRC and LVS of the drawn cm_gen

The first run of the analog configuration failed in three ways.

- LVS refused the 40 fF wire estimate that circuits/cm_gen.sp still held on vcm, because an ideal capacitor can't be drawn. The estimate was removed, since the extracted layout now gives the wiring.
- The n-well of the 0.42 um header devices was 0.78 um tall, under the 0.84 um minimum, and overlapped its tap by only 0.05 um (nwell.1, tap.10). The layout script draws a taller well around any chunk of such devices.
- The vss spine line joins the decoupler's bottom plate and stood 0.8 um from the doze line, under the 1.2 um spacing of a MIM bottom plate to other met3 (capm.2b_a, and capm.11 in Magic). The vss line now stands 1.6 um further out.

The met1 ends at the via1 of each track also gave 0.07 um of enclosure where 0.085 um is needed on two adjacent edges (via.5a), and were lengthened.
