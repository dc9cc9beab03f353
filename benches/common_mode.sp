fibsar common_mode: DC levels at both ends of the input common-mode range, back to back at 1 MS/s
.include ../circuits/fibsar_core.sp
.param vdd=1.8 vref=1.2
.param lsb={2*vref/256}

* KLU, and trtol 7 in place of the 1 that ngspice sets for XSPICE devices, to cut the CPU time
.option klu xtrtol=7
* The step may grow to 5 ns between clock edges. The default limit, the 1 ns print step, only costs CPU.

* clock, power-down and start as in the levels bench
vclock clk 0 pulse(0 {vdd} 9.5n 1n 1n 30.25n 62.5n)
vpower pd 0 pwl(0 0 1n 0 2n {vdd} 99.5n {vdd} 100.5n 0)
rpower pd pd_pin 100
vstart start 0 pwl(0 0 289.5n 0 290.5n {vdd})
vidle idle 0 0

* levels in LSB: both ends of full scale, two code edges and two near zero
.param cm_low=0.5 cm_high=0.7
.param c0=-126.3 c1=-63.5 c2=-0.3 c3=0.7 c4=40.5 c5=125.7

* six conversions at cm_low, then the same six at cm_high
vinput_p vinp_source 0 pwl(
+ 0 {cm_low+c0*lsb/2} 622.5n {cm_low+c0*lsb/2} 632.5n {cm_low+c1*lsb/2}
+ 1622.5n {cm_low+c1*lsb/2} 1632.5n {cm_low+c2*lsb/2}
+ 2622.5n {cm_low+c2*lsb/2} 2632.5n {cm_low+c3*lsb/2}
+ 3622.5n {cm_low+c3*lsb/2} 3632.5n {cm_low+c4*lsb/2}
+ 4622.5n {cm_low+c4*lsb/2} 4632.5n {cm_low+c5*lsb/2}
+ 5622.5n {cm_low+c5*lsb/2} 5632.5n {cm_high+c0*lsb/2}
+ 6622.5n {cm_high+c0*lsb/2} 6632.5n {cm_high+c1*lsb/2}
+ 7622.5n {cm_high+c1*lsb/2} 7632.5n {cm_high+c2*lsb/2}
+ 8622.5n {cm_high+c2*lsb/2} 8632.5n {cm_high+c3*lsb/2}
+ 9622.5n {cm_high+c3*lsb/2} 9632.5n {cm_high+c4*lsb/2}
+ 10622.5n {cm_high+c4*lsb/2} 10632.5n {cm_high+c5*lsb/2})
vinput_n vinn_source 0 pwl(
+ 0 {cm_low-c0*lsb/2} 622.5n {cm_low-c0*lsb/2} 632.5n {cm_low-c1*lsb/2}
+ 1622.5n {cm_low-c1*lsb/2} 1632.5n {cm_low-c2*lsb/2}
+ 2622.5n {cm_low-c2*lsb/2} 2632.5n {cm_low-c3*lsb/2}
+ 3622.5n {cm_low-c3*lsb/2} 3632.5n {cm_low-c4*lsb/2}
+ 4622.5n {cm_low-c4*lsb/2} 4632.5n {cm_low-c5*lsb/2}
+ 5622.5n {cm_low-c5*lsb/2} 5632.5n {cm_high-c0*lsb/2}
+ 6622.5n {cm_high-c0*lsb/2} 6632.5n {cm_high-c1*lsb/2}
+ 7622.5n {cm_high-c1*lsb/2} 7632.5n {cm_high-c2*lsb/2}
+ 8622.5n {cm_high-c2*lsb/2} 8632.5n {cm_high-c3*lsb/2}
+ 9622.5n {cm_high-c3*lsb/2} 9632.5n {cm_high-c4*lsb/2}
+ 10622.5n {cm_high-c4*lsb/2} 10632.5n {cm_high-c5*lsb/2})
.include converter.inc

.control
set num_threads=1
save v(pd) v(rst) v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(vinp_source) v(vinn_source)
tran 1n 12260n 0 5n
set wr_singlescale
set wr_vecnames
wrdata common_mode.dat v(pd) v(rst) v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(vinp_source) v(vinn_source)
rusage time
.endc
.end
