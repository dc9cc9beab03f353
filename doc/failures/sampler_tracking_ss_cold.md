# Sampler tracking error near 0.9 V at ss_cold

The first sampler used 4 um gates of nfet_01v8_lvt and a standard-Vt pfet_01v8. At 1.62 V and -40 C both devices are weak where an input sits between about 0.8 and 1.0 V (433 and 1340 kohm.um at 0.9 V, doc/tables/switches.csv), so the plates lag a fast input by an amount that depends on its level. The sampler_track bench (full-scale 484 kHz sine through 200 ohm, schematic sampler on the extracted ladder) gave 2.82 LSB at ss_cold against the 0.1 LSB line. This is the distortion that cost the whole converter its SNDR near Nyquist at that corner.

The LVT PMOS had been ruled out for a leakage of about 400 nA per um, which holds with its gate at its source. In hold the sampler's PMOS gate sits at vdd, at least 0.42 V above both terminals, and doc/tables/hold.csv gives about 2 pA per um at ff_hot. The gates are now pfet_01v8_lvt at 20/0.35 and nfet_01v8_lvt at 8/0.15, and the gate_p and gate_n drivers are four and two times larger. The table gives sampler_track at each corner on the extracted ladder, with the first-cut sampler and the new one as schematics, and with the new one drawn and extracted.

| Corner | First cut, schematic | New, schematic | New, extracted |
|---|---|---|---|
| tt | 0.052 LSB | 0.013 LSB | 0.014 LSB |
| ss_cold | 2.82 LSB | 0.051 LSB | 0.061 LSB |
| ff_hot | 0.015 LSB | 0.009 LSB | 0.009 LSB |

On the whole converter (the sine bench, 64 conversions, extracted ladder) the SNDR at ss_cold rose from 40.6 dB with the first-cut sampler to 49.8 dB with the new one as a schematic and 49.4 dB with it drawn and extracted.
