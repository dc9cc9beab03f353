fibsar idle_leak: drift of vcm and the summing nodes in doze
.include ../circuits/fibsar_core.sp
.param vdd=1.8 vref=1.2
.param lsb={2*vref/256}
.param level=-90
.option klu xtrtol=7

* The logic stays cleared and the bench holds the core's doze levels, so nothing switches and the
* run can take long steps. Two clock cycles set the logic's flops, which a clear alone leaves
* unknown. The held level is near the divider's, 0.492 vdd.
.param held={0.492*vdd}
.ic v(xcore.vcm)={held} v(xcore.topp)={held} v(xcore.topn)={held}

* The comparator's latch holds the last decision of the conversion before the idle. Left to the
* operating point, it sits metastable with both outputs near vdd/2 and draws tens of uA at ff_hot.
.ic v(cmp)={vdd} v(cmpb)=0

vclock clk 0 pwl(0 0 9.5n 0 10.5n {vdd} 39.5n {vdd} 40.5n 0 69.5n 0 70.5n {vdd} 99.5n {vdd} 100.5n 0)
vpower pd 0 0
rpower pd pd_pin 100
vclear pd_logic 0 {vdd}
vhold hold 0 {vdd}
vidle idle 0 {vdd}
vstart start 0 0

vinput_p vinp_source 0 {0.6+level*lsb/2}
vinput_n vinn_source 0 {0.6-level*lsb/2}
.include idle.inc

.control
set num_threads=1
save v(xcore.vcm) v(xcore.topp) v(xcore.topn) i(vsupply) i(vreference)
tran 10n 10u
meas tran vcm_early find v(xcore.vcm) at=1u
meas tran vcm_late find v(xcore.vcm) at=10u
meas tran topp_early find v(xcore.topp) at=1u
meas tran topp_late find v(xcore.topp) at=10u
meas tran topn_early find v(xcore.topn) at=1u
meas tran topn_late find v(xcore.topn) at=10u
meas tran supply_doze avg i(vsupply) from=1u to=10u
meas tran reference_doze avg i(vreference) from=1u to=10u
let vcm_rate_mv_us = (vcm_late - vcm_early)/9*1e3
let topp_rate_mv_us = (topp_late - topp_early)/9*1e3
let topn_rate_mv_us = (topn_late - topn_early)/9*1e3
* longest idle, one conversion period at 10 kS/s
let idle_us = 100
let vcm_drift_mv = vcm_rate_mv_us*idle_us
let difference_drift_mv = (topp_rate_mv_us - topn_rate_mv_us)*idle_us
let doze_current_ua = -(supply_doze + reference_doze)*1e6
print vcm_rate_mv_us topp_rate_mv_us topn_rate_mv_us vcm_drift_mv difference_drift_mv doze_current_ua
rusage time
.endc
.end
