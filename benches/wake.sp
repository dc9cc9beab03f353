fibsar wake: power-down release 200 ns before start, then two conversions at +102 LSB
.include ../circuits/fibsar_core.sp
.param vdd=1.8 vref=1.2
.param lsb={2*vref/256}
.param level=102
.option klu xtrtol=7
* The step may grow to 5 ns between clock edges. The default limit, the 1 ns print step, only costs CPU.

* clock edges at 10 ns + n * 62.5 ns; pd released at 310 ns, start seen at 510 ns
vclock clk 0 pulse(0 {vdd} 9.5n 1n 1n 30.25n 62.5n)
vpower pd 0 pwl(0 {vdd} 309.5n {vdd} 310.5n 0)
rpower pd pd_pin 100
vstart start 0 pwl(0 0 479.5n 0 480.5n {vdd})
vidle idle 0 0

vinput_p vinp_source 0 pwl(0 {0.6+level*lsb/2})
vinput_n vinn_source 0 pwl(0 {0.6-level*lsb/2})
.include converter.inc

* the operating point is taken in power-down, where the divider is off and vcm sits at vss
.control
set num_threads=1
save v(pd) v(rst) v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(vinp_source) v(vinn_source) i(vsupply) i(vreference) v(xcore.vcm) v(xcore.xcm_main_top) v(xcore.xcm_main_bottom)
tran 1n 2450n 0 5n
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(pd) v(rst) v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(vinp_source) v(vinn_source) i(vsupply) i(vreference) v(xcore.vcm) v(xcore.xcm_main_top) v(xcore.xcm_main_bottom)
meas tran vcm_release find v(xcore.vcm) at=310n
meas tran vcm_sample find v(xcore.vcm) at=604n
rusage time
.endc
.end
