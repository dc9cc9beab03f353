fibsar macro leakage: the logic's vccd current in power-down with clk held low
.include ../circuits/fibsar.sp
.param vdd=1.8 vref=1.2

* power-down held, clock and inputs still, input at mid-scale
vpower pd 0 {vdd}
vclock clk 0 0
vstart start 0 0
vidle idle 0 0
vinput_p vinp 0 {vref/2}
vinput_n vinn 0 {vref/2}

.include macro.inc

* The operating point of the resets is taken from a transient, because a failed operating point
* would leave latches undecided.
.control
set num_threads=1
save i(vlogic) i(vanalog) i(vreference)
tran 1n 300n 0 5n
meas tran logic_current avg i(vlogic) from=200n to=300n
meas tran analog_current avg i(vanalog) from=200n to=300n
let vccd_leakage_ua = -1e6*logic_current
let vdda_leakage_ua = -1e6*analog_current
print vccd_leakage_ua vdda_leakage_ua
rusage time
.endc

.end
