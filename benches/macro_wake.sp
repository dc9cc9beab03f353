fibsar macro wake: the wake bench's release and first conversion, with the logic as transistors
.include ../circuits/fibsar.sp
.param vdd=1.8 vref=1.2
.param lsb={2*vref/256}
.param level=102
.option klu

* clock edges at 10 ns + n * 62.5 ns; pd released at 310 ns, start seen at 510 ns
vclock clk 0 pulse(0 {vdd} 9.5n 0.1n 0.1n 31.15n 62.5n)
vpower pd 0 pwl(0 {vdd} 309.5n {vdd} 310.5n 0)
vstart start 0 pwl(0 0 479.5n 0 480.5n {vdd})
vidle idle 0 0
vinput_p vinp_source 0 {0.6+level*lsb/2}
vinput_n vinn_source 0 {0.6-level*lsb/2}
rinput_p vinp_source vinp 200
rinput_n vinn_source vinn 200

.include macro.inc

.control
set num_threads=1
save v(vccd) v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) i(vlogic) i(vanalog)
tran 1n 1450n 0 1n
meas tran supply_level find v(vccd) at=100n
let half = supply_level/2
meas tran valid_time when v(valid)=$&half rise=1
let first_code_ns = (valid_time - 310e-9)*1e9
meas tran bit7 find v(data7) at=1440n
meas tran bit6 find v(data6) at=1440n
meas tran bit5 find v(data5) at=1440n
meas tran bit4 find v(data4) at=1440n
meas tran bit3 find v(data3) at=1440n
meas tran bit2 find v(data2) at=1440n
meas tran bit1 find v(data1) at=1440n
meas tran bit0 find v(data0) at=1440n
* gt, because > redirects output in a control block
let first_code = 128*(bit7 gt half) + 64*(bit6 gt half) + 32*(bit5 gt half) + 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
print first_code first_code_ns
rusage time
.endc
.end
