fibsar reference: DC levels with vref fed through 1 kohm and no decoupling, back to back at 1 MS/s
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

* the common-mode bench's levels in LSB, at a common mode of vref/2
.param c0=-126.3 c1=-63.5 c2=-0.3 c3=0.7 c4=40.5 c5=125.7
vinput_p vinp_source 0 pwl(
+ 0 {vref/2+c0*lsb/2} 622.5n {vref/2+c0*lsb/2} 632.5n {vref/2+c1*lsb/2}
+ 1622.5n {vref/2+c1*lsb/2} 1632.5n {vref/2+c2*lsb/2}
+ 2622.5n {vref/2+c2*lsb/2} 2632.5n {vref/2+c3*lsb/2}
+ 3622.5n {vref/2+c3*lsb/2} 3632.5n {vref/2+c4*lsb/2}
+ 4622.5n {vref/2+c4*lsb/2} 4632.5n {vref/2+c5*lsb/2})
vinput_n vinn_source 0 pwl(
+ 0 {vref/2-c0*lsb/2} 622.5n {vref/2-c0*lsb/2} 632.5n {vref/2-c1*lsb/2}
+ 1622.5n {vref/2-c1*lsb/2} 1632.5n {vref/2-c2*lsb/2}
+ 2622.5n {vref/2-c2*lsb/2} 2632.5n {vref/2-c3*lsb/2}
+ 3622.5n {vref/2-c3*lsb/2} 3632.5n {vref/2-c4*lsb/2}
+ 4622.5n {vref/2-c4*lsb/2} 4632.5n {vref/2-c5*lsb/2})
.include converter.inc

.control
set num_threads=1

* the shared converter fixture feeds vref through 10 ohm, so its resistor is raised here
alter rreference = 1k

save v(pd) v(rst) v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(vinp_source) v(vinn_source) v(vref_source) v(vref) i(vreference)
tran 1n 6260n 0 5n
set wr_singlescale
set wr_vecnames
wrdata reference.dat v(pd) v(rst) v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(vinp_source) v(vinn_source) v(vref_source) v(vref) i(vreference)
rusage time
.endc
.end
