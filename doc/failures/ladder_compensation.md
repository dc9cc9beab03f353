# Ladder weights without parasitic compensation

With about 6.2 fF of estimated parasitic on every ladder node (two met3 bottom plates, wire and the reset switch junction) and whole-unit capacitors only, the dac_weights bench gave a worst weight error of 0.21 LSB and a worst signed sum of 1.24 LSB at the typical corner. The series capacitors, the even termination and the even coupling now carry a small cap_mim_m3_1 piece of p (w=1, l=2.55) and the odd coupling one of p/2 (w=1, l=1.2). The figures fell to 0.0024 LSB and 0.014 LSB.

The residue at ss_cold and ff_hot (sum 0.26 and 0.31 LSB) is kept. The plain wire estimate does not follow the MIM corner, while the units move by about 14 % and the small pieces by more, because the kit's perimeter term grows with the corner.
