* comparator input-referred noise from .noise

.param vdd=1.8 vref=1.2
.include ../circuits/comparator.sp

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* clock
vclock clock_source 0 dc 0 pulse(0 {vdd} 19.5n 1n 1n 30.25n 62.5n)
rclock clock_source clkc 100

* inputs and summing nodes, 2.3 units each
* The 2 mV input serves the transient only and is removed for the DC and small-signal runs.
* The source resistors are noiseless so that only the comparator is counted.
vinput_p input_p 0 {vdd/2+1m}
vinput_n input_n 0 {vdd/2-1m}
rinput_p input_p sum_p 100k noisy=0
rinput_n input_n sum_n 100k noisy=0
xsum_p sum_p 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=18.5
xsum_n sum_n 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=18.5
vprobe sum_p inp dc 0 ac 1

xdut vdd 0 inp sum_n clkc outp outn comparator

* output wire, estimated at 5 fF
cwire_p outp 0 5f
cwire_n outn 0 5f

* Method. The input pair integrates its noise current on the drain nodes from the clock edge
* until the latch PMOS turn on, taken as the latch nodes falling to 3/4 of vdd (Tint). For white
* noise the input-referred variance is then S/(2 Tint), with S the density at the pair's bias in
* the decision. .noise can only bias the pair at a DC point, here a clock level that leaves the
* reset PMOS slightly on and the drains 0.3 V below vdd. S is taken there, integrated from 1 kHz to
* 1/(2 Tint), and scaled by gm_dc/gm. That ratio is the drain slope for a 10 mV step at the DC point
* over the mean drain slope per volt in a transient decision with a 2 mV input. The reset PMOS are
* counted although they are off in a decision, so the estimate is high.
.control
set num_threads=1

* integration window and gain
save supply xdut.clock xdut.latch_p xdut.drain_p xdut.drain_n inp sum_n
tran 10p 110n
let supply_level = v(supply)[0]
let half = 0.5*supply_level
let three_quarters = 0.75*supply_level
let drain_level = supply_level - 0.3
meas tran window_start when v(xdut.clock)=$&half rise=2
meas tran window_end when v(xdut.latch_p)=$&three_quarters fall=2
let input_difference = v(inp) - v(sum_n)
let drain_difference = v(xdut.drain_n) - v(xdut.drain_p)
meas tran input_start find input_difference at=$&window_start
meas tran drain_start find drain_difference at=$&window_start
meas tran drain_peak max drain_difference from=$&window_start to=$&window_end
let peak_level = 0.99*drain_peak
meas tran peak_time when drain_difference=$&peak_level from=$&window_start
let gain = (peak_level - drain_start)/input_start
let rise_time = peak_time - window_start
let window = window_end - window_start
let bandwidth = 0.5/window
set bandwidth = "$&bandwidth"
set rise_time = "$&rise_time"
set gain = "$&gain"
set drain_level = "$&drain_level"
alter vinput_p dc = half
alter vinput_n dc = half
delete all

* DC point
save xdut.drain_p
dc vclock 0 $&supply_level 1m
meas dc coarse when v(xdut.drain_p)=$drain_level fall=1
let from = coarse - 1m
let to = coarse + 1m
dc vclock $&from $&to 1u
meas dc fine when v(xdut.drain_p)=$drain_level fall=1
alter vclock dc = fine
delete all

* transconductance at the DC point
save xdut.drain_p xdut.drain_n
let clock_level = fine
alter @vclock[pulse] = [ $&clock_level $&clock_level 0 1n 1n 1u 2u ]
alter @vprobe[pulse] = [ 0 -10m 1n 10p 10p 1u 2u ]
tran 5p 3n
let drain_difference = v(xdut.drain_n) - v(xdut.drain_p)
meas tran slope_start find drain_difference at=1.2n
meas tran slope_end find drain_difference at=2n
let dc_gain = (slope_end - slope_start)/0.8n/10m
set dc_gain = "$&dc_gain"
alter @vprobe[pulse] = [ 0 0 1n 10p 10p 1u 2u ]
delete all

* density, scaled
noise v(xdut.drain_p, xdut.drain_n) vprobe dec 10 1k $bandwidth
let ratio = $dc_gain*$rise_time/$gain
let noise_mv = 1000*inoise_total*sqrt(ratio)
print ratio noise_mv
rusage time
.endc

.end
