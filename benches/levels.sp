fibsar levels: eight back-to-back conversions of DC levels at 1 MS/s
.include ../circuits/fibsar_core.sp
.param vdd=1.8 vref=1.2
.param lsb={2*vref/256}

* KLU, and trtol 7 in place of the 1 that ngspice sets for XSPICE devices, to cut the CPU time
.option klu xtrtol=7
* The step may grow to 5 ns between clock edges. The default limit, the 1 ns print step, only costs CPU.

* clock, power-down and start: rising clk edges at 10 ns + n * 62.5 ns, start seen at 322.5 ns
vclock clk 0 pulse(0 {vdd} 9.5n 1n 1n 30.25n 62.5n)
vpower pd 0 pwl(0 0 1n 0 2n {vdd} 99.5n {vdd} 100.5n 0)
rpower pd pd_pin 100
vstart start 0 pwl(0 0 289.5n 0 290.5n {vdd})
vidle idle 0 0

* input levels at code centres, each applied while the conversion before it searches
.param c0=-120 c1=-86 c2=-52 c3=-18 c4=17 c5=51 c6=85 c7=119
vinput_p vinp_source 0 pwl(
+ 0 {0.6+c0*lsb/2} 622.5n {0.6+c0*lsb/2} 632.5n {0.6+c1*lsb/2}
+ 1622.5n {0.6+c1*lsb/2} 1632.5n {0.6+c2*lsb/2} 2622.5n {0.6+c2*lsb/2} 2632.5n {0.6+c3*lsb/2}
+ 3622.5n {0.6+c3*lsb/2} 3632.5n {0.6+c4*lsb/2} 4622.5n {0.6+c4*lsb/2} 4632.5n {0.6+c5*lsb/2}
+ 5622.5n {0.6+c5*lsb/2} 5632.5n {0.6+c6*lsb/2} 6622.5n {0.6+c6*lsb/2} 6632.5n {0.6+c7*lsb/2})
vinput_n vinn_source 0 pwl(
+ 0 {0.6-c0*lsb/2} 622.5n {0.6-c0*lsb/2} 632.5n {0.6-c1*lsb/2}
+ 1622.5n {0.6-c1*lsb/2} 1632.5n {0.6-c2*lsb/2} 2622.5n {0.6-c2*lsb/2} 2632.5n {0.6-c3*lsb/2}
+ 3622.5n {0.6-c3*lsb/2} 3632.5n {0.6-c4*lsb/2} 4622.5n {0.6-c4*lsb/2} 4632.5n {0.6-c5*lsb/2}
+ 5622.5n {0.6-c5*lsb/2} 5632.5n {0.6-c6*lsb/2} 6622.5n {0.6-c6*lsb/2} 6632.5n {0.6-c7*lsb/2})
.include converter.inc

.control
set num_threads=1
save v(pd) v(rst) v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(vinp_source) v(vinn_source) i(vsupply) i(vreference) v(xcore.topp) v(xcore.topn) v(xcore.vcm) v(xcore.xcm_main_top) v(xcore.xcm_main_bottom)
tran 1n 8260n 0 5n
set wr_singlescale
set wr_vecnames
wrdata levels.dat v(pd) v(rst) v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(vinp_source) v(vinn_source) i(vsupply) i(vreference) v(xcore.vcm) v(xcore.xcm_main_top) v(xcore.xcm_main_bottom)
meas tran top_spread pp v(xcore.topp) from=400n to=8200n
rusage time
.endc
.end
