# Comparator noise at the wrong operating point

The first .noise run biased the comparator with the clock high. The latch then rests metastable with the drains near 39 mV, the input pair sits in triode and the density came out at 1.7 mV per root hertz. The estimate now takes a DC point with the drains 0.3 V below vdd. Unscaled, that point carries far less current than a real decision and read 0.64 mV at ss_cold, so the density is scaled by the ratio of the DC transconductance to that of a transient decision (measured as drain slopes). ngspice's inoise_total is already an rms value and must not be square-rooted again.
