# Sampler switches at mid-rail at ss_cold

At 1.62 V and -40 C a standard-Vt NMOS with its gate at vdd is about 6 Mohm.um at 0.9 V and the PMOS about 1.3 Mohm.um, so a standard transmission gate barely passes the top of the input range. The sampler's NMOS is nfet_01v8_lvt (433 kohm.um at 0.9 V). Its PMOS stays standard-Vt, since an LVT PMOS leaks about 400 nA per um at ff_hot with 0.9 V across it in hold. A 0.9 V input then settles to 0.2 mV in 59 ns at ss_cold, inside the 219 ns of the shortest track time. That settling time held for a DC level but not for a full-scale input near Nyquist at ss_cold, and the PMOS is now LVT too (sampler_tracking_ss_cold.md).
