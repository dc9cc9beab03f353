# Levels deck over its CPU budget

The first levels deck took about 3.7 CPU-minutes per run at the typical corner, against a budget of 2. ngspice lowers trtol to 1 when XSPICE devices are present, which multiplies the time points, and the sparse solver is slower than KLU on this netlist. The deck now sets `.option klu xtrtol=7` and starts its first conversion at 322.5 ns in place of 510 ns. A run at the typical corner then took 1.5 CPU-minutes with the same eight codes.
