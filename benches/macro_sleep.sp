fibsar macro in power-down with clk running: the current of the whole IP
.include ../circuits/fibsar.sp
.param vdd=1.8 vref=1.2

* power-down held with the clock running, inputs still, input at mid-scale
vpower pd 0 {vdd}
vclock clk 0 pulse(0 {vdd} 9.5n 0.1n 0.1n 31.15n 62.5n)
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
tran 1n 450n 0 1n
meas tran logic_current avg i(vlogic) from=200n to=450n
meas tran analog_current avg i(vanalog) from=200n to=450n
meas tran reference_current avg i(vreference) from=200n to=450n
let vccd_pd_ua = -1e6*logic_current
let vdda_pd_ua = -1e6*analog_current
let vref_pd_ua = -1e6*reference_current
let pd_current_ua = vccd_pd_ua + vdda_pd_ua + vref_pd_ua
print vccd_pd_ua vdda_pd_ua vref_pd_ua pd_current_ua
rusage time
.endc

.end
