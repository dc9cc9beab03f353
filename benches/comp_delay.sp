* comparator decision time for a 0.1 LSB input

.param vdd=1.8 vref=1.2
.param output_load=5f clock_load=1f
.include ../circuits/comparator.sp

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* clock, first rising edge at 20 ns
vclock clock_source 0 pulse(0 {vdd} 19.5n 1n 1n 30.25n 62.5n)
rclock_rise clock_source clkc_rise 100
rclock_fall clock_source clkc_fall 100

* Two comparators see opposite inputs of 0.39 mV, and each SR latch starts in the state that its
* first decision must overturn. The inputs then sit settled from the operating point, which the
* 30 ns time constant of the summing node would not allow between two decisions of one clock.
vinput_rp input_rp 0 {vdd/2+0.195m}
vinput_rn input_rn 0 {vdd/2-0.195m}
vinput_fp input_fp 0 {vdd/2-0.195m}
vinput_fn input_fn 0 {vdd/2+0.195m}
rinput_rp input_rp inp_rise 100k
rinput_rn input_rn inn_rise 100k
rinput_fp input_fp inp_fall 100k
rinput_fn input_fn inn_fall 100k

* summing nodes, 2.3 units each
xsum_rp inp_rise 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=18.5
xsum_rn inn_rise 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=18.5
xsum_fp inp_fall 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=18.5
xsum_fn inn_fall 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=18.5

xrise vdd 0 inp_rise inn_rise clkc_rise outp_rise outn_rise comparator
xfall vdd 0 inp_fall inn_fall clkc_fall outp_fall outn_fall comparator

* output and clock wire, a short stub by default; the converter's row sets the drawn core's loads
cwire_rp outp_rise 0 {output_load}
cwire_fp outp_fall 0 {output_load}
cwire_clock_rise clkc_rise 0 {clock_load}
cwire_clock_fall clkc_fall 0 {clock_load}

.ic v(outp_rise)=0 v(outn_rise)={vdd} v(outp_fall)={vdd} v(outn_fall)=0

.control
set num_threads=1
save supply clkc_rise clkc_fall outp_rise outp_fall
tran 10p 45n 0 20p
let half = v(supply)[0]/2
meas tran rise_time trig v(clkc_rise) val=$&half rise=1 targ v(outp_rise) val=$&half rise=1
meas tran fall_time trig v(clkc_fall) val=$&half rise=1 targ v(outp_fall) val=$&half fall=1
let decision_ns = 1e9*rise_time
if fall_time > rise_time
  let decision_ns = 1e9*fall_time
end
print decision_ns
rusage time
.endc

.end
