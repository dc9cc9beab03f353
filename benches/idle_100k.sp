fibsar idle_100k: 3 conversions at 100 kS/s with idle sleep between them
.include ../circuits/fibsar_core.sp
.param vdd=1.8 vref=1.2
.param lsb={2*vref/256}
.param level=-90
.option klu xtrtol=7

* clock edges at 10 ns + n * 62.5 ns; pd released at 100 ns, the core dozes from 322.5 ns and
* every start is seen 10 us apart from 447.5 ns on, so each conversion wakes the core
vclock clk 0 pulse(0 {vdd} 9.5n 1n 1n 30.25n 62.5n)
vpower pd 0 pwl(0 0 1n 0 2n {vdd} 99.5n {vdd} 100.5n 0)
rpower pd pd_pin 100
vidle idle 0 {vdd}
vstart start 0 pulse(0 {vdd} 445.5n 1n 1n 62n 10u)

vinput_p vinp_source 0 {0.6+level*lsb/2}
vinput_n vinn_source 0 {0.6-level*lsb/2}
.include converter.inc

.control
set num_threads=1
save v(clk) v(start) v(doze) v(rst) v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(vinp_source) v(vinn_source) i(vsupply) i(vreference) v(xcore.vcm)
tran 1n 21.6u
set wr_singlescale
set wr_vecnames
wrdata idle_100k.dat v(clk) v(start) v(doze) v(rst) v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(vinp_source) v(vinn_source) i(vsupply) i(vreference) v(xcore.vcm)
rusage time
.endc
.end
