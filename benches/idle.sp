fibsar idle: first conversion from the held state after the longest idle
.include ../circuits/fibsar_core.sp
.param vdd=1.8 vref=1.2
.param lsb={2*vref/256}
.param level=-90
.option klu xtrtol=7
* The step may grow to 5 ns between clock edges. The default limit, the 1 ns print step, only costs CPU.

* held state
* The divider settles between 0.492 and 0.495 vdd over the corners (cm_settle), so the held level
* starts below the lowest. The leakage at ff_hot lowers vcm and the ladder nodes, which follow it
* through the closed resets, by drift over the longest idle of 100 us (idle_leak gives 11.2 mV with
* the 1 uA divider of cm_gen).
.param drift=0.0115
.param held={0.490*vdd-drift}
.ic v(xcore.vcm)={held} v(xcore.topp)={held} v(xcore.topn)={held}

* The comparator's latch holds the last decision of the conversion before the idle. Left to the
* operating point, it sits metastable with both outputs near vdd/2 and draws tens of uA at ff_hot.
.ic v(cmp)={vdd} v(cmpb)=0

* clock edges at 10 ns + n * 62.5 ns; the logic is cleared, counts out its precharge and dozes
* by 260 ns, and the start is seen at 447.5 ns
vclock clk 0 pulse(0 {vdd} 9.5n 1n 1n 30.25n 62.5n)
vpower pd 0 0
rpower pd pd_pin 100
vclear pd_logic 0 pwl(0 {vdd} 39.5n {vdd} 40.5n 0)
vhold hold 0 pwl(0 {vdd} 289.5n {vdd} 290.5n 0)
vidle idle 0 {vdd}
vstart start 0 pwl(0 0 445.5n 0 446.5n {vdd} 509.5n {vdd} 510.5n 0)

vinput_p vinp_source 0 {0.6+level*lsb/2}
vinput_n vinn_source 0 {0.6-level*lsb/2}
.include idle.inc

.control
set num_threads=1
save v(clk) v(start) v(doze) v(rst) v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(vinp_source) v(vinn_source) i(vsupply) i(vreference) v(xcore.vcm)
tran 1n 1500n 0 5n
set wr_singlescale
set wr_vecnames
wrdata idle.dat v(clk) v(start) v(doze) v(rst) v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(vinp_source) v(vinn_source) i(vsupply) i(vreference) v(xcore.vcm)

* vcm at the start and at the sampling instant, 93.75 ns after the start is seen
meas tran vcm_held find v(xcore.vcm) at=446n
meas tran vcm_sample find v(xcore.vcm) at=541n
rusage time
.endc
.end
