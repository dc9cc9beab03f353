# d_cosim stalls on a wide Icarus port

The first levels run never left its operating point. sar_cosim had one output port of 47 bits, and ngspice's d_cosim with Icarus (ivlng) spins without advancing time once a port is wider than 32 bits, while the same module with 32 bits or fewer runs at once. The outputs are now split into two ports of 27 and 20 bits (rtl/sar_cosim.sv), with one input vector as before.
