* hand-written extraction of a ladder with one capacitor on every node
.subckt fib_dac vss topp topn
Cw0 e1p vss 10e-15
Cw1 e1p e1n 2e-15
Cw2 e1p e2p 3e-15
Cw3 e1p bpp7 4e-15
Cw4 e2p vss 20e-15
Cw5 e3p vdd 1e-15
Cw6 e4p vss 1e-15
Cw7 e5p vss 1e-15
Cw8 e6p vss 1e-15
Cw9 o1p vss 1e-15
Cw10 o2p vss 1e-15
Cw11 o3p vss 1e-15
Cw12 o4p vss 1e-15
Cw13 o5p vss 1e-15
Cw14 o6p vss 1e-15
Cw15 e1n vss 10e-15
Cw16 e2n vss 1e-15
Cw17 e3n vss 1e-15
Cw18 e4n vss 1e-15
Cw19 e5n vss 1e-15
Cw20 e6n vss 1e-15
Cw21 o1n vss 1e-15
Cw22 o2n vss 1e-15
Cw23 o3n vss 1e-15
Cw24 o4n vss 1e-15
Cw25 o5n vss 1e-15
Cw26 o6n vss 1e-15
Cw27 topp vss 5e-15
Cw28 topn vss 6e-15
X0 topp e1p sky130_fd_pr__cap_mim_m3_1 l=8 w=8
.ends fib_dac
