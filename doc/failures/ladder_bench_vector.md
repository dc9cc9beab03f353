# Sign vector of the weight bench

ngspice read `compose sign values 1 -1 ...` as arithmetic and built a vector of 7 elements in place of 11, so the weight bench paired moves with the wrong signs. The bench now composes 0 and 1 flags and maps them to signs.
