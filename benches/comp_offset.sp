* comparator input-referred offset from a slow ramp

.param vdd=1.8 vref=1.2
.include ../circuits/comparator.sp

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* clock, rising edges start at 19.5 ns + k * 62.5 ns
vclock clock_source 0 pulse(0 {vdd} 19.5n 1n 1n 30.25n 62.5n)
rclock clock_source clkc 100

* inputs, -5 mV to +5 mV differential at 0.05 mV per clock
vinput_p input_p 0 pwl(0 {vdd/2-2.5m} 100n {vdd/2-2.5m} 12.6u {vdd/2+2.5m})
vinput_n input_n 0 pwl(0 {vdd/2+2.5m} 100n {vdd/2+2.5m} 12.6u {vdd/2-2.5m})
rinput_p input_p inp 100k
rinput_n input_n inn 100k

* summing nodes, 2.3 units each
xsum_p inp 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=18.5
xsum_n inn 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=18.5

xdut vdd 0 inp inn clkc outp outn comparator

* output wire, estimated at 5 fF
cwire_p outp 0 5f
cwire_n outn 0 5f

* Decisions before 300 ns are skipped, because the latch can rise at the first edges from its
* power-up state while the ramp still sits at its start.
* The input difference is read on the summing nodes at the start of each clock edge, before the
* kickback, so the lag of the 100 kOhm feed does not enter. The offset is the mean of the inputs
* of the last decision low and the first decision high.
.control
set num_threads=1
save supply clkc outp inp inn
tran 50p 12.7u 0 2n
let half = v(supply)[0]/2
meas tran flip_time when v(outp)=$&half rise=1 from=300n
let edge = floor((flip_time - 19.5n)/62.5n)
let edge_time = 19.5n + 62.5n*edge
let previous_time = edge_time - 62.5n
let input_difference = v(inp) - v(inn)
meas tran input_high find input_difference at=$&edge_time
meas tran input_low find input_difference at=$&previous_time
let offset_signed_mv = 500*(input_high + input_low)
let offset_mv = abs(offset_signed_mv)
print offset_signed_mv offset_mv
rusage time
.endc

.end
