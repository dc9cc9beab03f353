fibsar sleep: power-down current with the clock running
.include ../circuits/fibsar_core.sp
.param vdd=1.8 vref=1.2
.param lsb={2*vref/256}
.param level=102
.option klu xtrtol=7
* The step may grow to 5 ns between clock edges. The default limit, the 1 ns print step, only costs CPU.

vclock clk 0 pulse(0 {vdd} 9.5n 1n 1n 30.25n 62.5n)
vpower pd 0 {vdd}
rpower pd pd_pin 100
vstart start 0 0
vidle idle 0 0

vinput_p vinp_source 0 {0.6+level*lsb/2}
vinput_n vinn_source 0 {0.6-level*lsb/2}
.include converter.inc

.control
set num_threads=1
save i(vsupply) i(vreference) v(xcore.vcm) v(xcore.topp)
tran 1n 2000n 0 5n
set wr_singlescale
set wr_vecnames
wrdata sleep.dat i(vsupply) i(vreference)
meas tran vcm_sleep avg v(xcore.vcm) from=1000n to=2000n
meas tran top_sleep avg v(xcore.topp) from=1000n to=2000n
rusage time
.endc
.end
