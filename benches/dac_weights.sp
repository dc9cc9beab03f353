fib_dac step weights against the input gain
.param vdd=1.8 vref=1.2
.param period=62.5n restart=1u

.include ../circuits/fib_dac.sp
.include ../circuits/sampler.sp

.include ladder.inc

* The comparator input is estimated as one unit cell on each side. The comparator itself is not
* used, because its input capacitance changes with its state and with the residue, so the
* residue away from zero would no longer measure the ladder alone.
xloadp topp vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xloadn topn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

.end
