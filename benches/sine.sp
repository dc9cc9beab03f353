fibsar sine: one segment of 16 back-to-back conversions of a full-scale sine near nyquist at 1 MS/s
.include ../circuits/fibsar_core.sp
.param vdd=1.8 vref=1.2

* KLU, and trtol 7 in place of the 1 that ngspice sets for XSPICE devices, to cut the CPU time
.option klu xtrtol=7
* The step may grow to 5 ns between clock edges. The default limit, the 1 ns print step, only costs CPU.

* clock, power-down and start: rising clk edges at 10 ns + n * 62.5 ns, start seen at 322.5 ns
vclock clk 0 pulse(0 {vdd} 9.5n 1n 1n 30.25n 62.5n)
vpower pd 0 pwl(0 0 1n 0 2n {vdd} 99.5n {vdd} 100.5n 0)
rpower pd pd_pin 100
vstart start 0 pwl(0 0 289.5n 0 290.5n {vdd})
vidle idle 0 0

* The record is 31 periods in 64 conversions at -0.4 dBFS. It is simulated as four segments, each
* from its own power-down release, and segment k samples conversions 16 k to 16 k + 15 of the
* record from 416.25 ns on. The sampled phases lie 1/64 of a period apart, and the phase is moved by
* a quarter of that, so no sample falls on 0 V differential, where a noiseless comparator can stay
* metastable.
.param segment=0 conversions=16
.param frequency={31e6/64} amplitude={0.5*vref*pwr(10, -0.4/20)} first=416.25n
.param phase={360/256-360*frequency*first+360*frequency*segment*conversions*1u}
vinput_p vinp_source 0 sin({vref/2} {amplitude} {frequency} 0 0 {phase})
vinput_n vinn_source 0 sin({vref/2} {-amplitude} {frequency} 0 0 {phase})
.include converter.inc

.control
set num_threads=1
save v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
tran 1n 16260n 0 5n
set wr_singlescale
set wr_vecnames
wrdata sine.dat v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
rusage time
.endc
.end
