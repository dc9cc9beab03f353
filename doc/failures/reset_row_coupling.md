# Reset row coupling, P against N

With fib_dac drawn and extracted, every code of the levels bench at tt read one above ideal (8 to 247 became 9 to 248), where the schematic gave them exact. In the reset row above the array the local met2 stub of each P node ran next to the rst_buf track and the N stub one track further, so the extraction put 1.23 fF from rst_buf on every P node against 0.51 fF on every N node. When rst opens, rst_buf falls by vdd and kicks the P ladder further down than the N ladder, an input-referred offset between 0.5 and 1.5 LSB.

rst_buf now runs lowest in the reset row, below vcm and vss, so both stubs lie equally far from it (0.27 fF on either side), and the levels bench at tt reads every code exact on the extracted ladder.
