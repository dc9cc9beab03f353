* comparator input-referred noise at the integration phase

.param vdd=1.8 vref=1.2
.include ../circuits/comparator.sp

* input device size
* model/parameters.py comp_noise writes the schematic's own size here, so the gamma device and the
* replicas follow any change of the pair. These values serve a run of the deck by hand.
.param pair_w=40 pair_l=1.33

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

* operating-point holds
* Open (1 POhm) in the transient. For .noise the resistors drop to 1 mOhm, so the drains sit at
* their mid-window level through 1 GH, which leaves them free above a few hertz, and the latch
* nodes are held at theirs, which keeps the cross-coupled pair from regenerating. The inductors
* are 1 nH in the transient and grow to 1 GH only for .noise, because 1 GH stopped the first time
* step of the transient at some corners.
vhold_dp hold_dp 0 dc 0
vhold_dn hold_dn 0 dc 0
vhold_lp hold_lp 0 dc 0
vhold_ln hold_ln 0 dc 0
rhold_dp hold_dp feed_dp 1e15 noisy=0
rhold_dn hold_dn feed_dn 1e15 noisy=0
lhold_dp feed_dp xdut.drain_p 1e-9
lhold_dn feed_dn xdut.drain_n 1e-9
rhold_lp hold_lp xdut.latch_p 1e15 noisy=0
rhold_ln hold_ln xdut.latch_n 1e15 noisy=0

* one input device for gamma
* Biased at the pair's mid-window point for .noise, with its drain current read through a 1 Ohm
* transresistance.
vgamma_gate gamma_gate 0 dc 0 ac 1
vgamma_source gamma_source 0 dc 0
vgamma_drain gamma_drain 0 dc 0
hgamma gamma_current 0 vgamma_drain 1
xgamma gamma_drain gamma_gate gamma_source 0 sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} ad={0.29*pair_w} as={0.29*pair_w} pd={2*(pair_w+0.29)} ps={2*(pair_w+0.29)}

* input device replicas
* Each copies the gate, source and drain voltages of one input device through ideal sources, so
* its gm follows that device in the transient. The comparator may be an extracted netlist, whose
* devices are renumbered and split into fingers, so its own devices can't be probed. The replicas
* make no noise at the comparator's nodes, because their terminals sit on ideal sources.
ereplica_gate_p replica_gate_p 0 inp 0 1
ereplica_gate_n replica_gate_n 0 sum_n 0 1
ereplica_source replica_source 0 xdut.tail 0 1
ereplica_drain_p replica_drain_p 0 xdut.drain_p 0 1
ereplica_drain_n replica_drain_n 0 xdut.drain_n 0 1
xreplica_p replica_drain_p replica_gate_p replica_source 0 sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} ad={0.29*pair_w} as={0.29*pair_w} pd={2*(pair_w+0.29)} ps={2*(pair_w+0.29)}
xreplica_n replica_drain_n replica_gate_n replica_source 0 sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l} ad={0.29*pair_w} as={0.29*pair_w} pd={2*(pair_w+0.29)} ps={2*(pair_w+0.29)}

* temperature in kelvin
btemperature kelvin 0 v=temper+273.15

.control
set num_threads=1

* integration window
* It runs from the clock edge until the latch nodes fall to 3/4 of vdd, where the latch PMOS turn
* on and regeneration takes over.
save supply kelvin xdut.clock xdut.latch_p xdut.latch_n xdut.drain_p xdut.drain_n
+ @m.xreplica_p.msky130_fd_pr__nfet_01v8[gm] @m.xreplica_n.msky130_fd_pr__nfet_01v8[gm]
tran 10p 110n
let supply_level = v(supply)[0]
let half = 0.5*supply_level
let three_quarters = 0.75*supply_level
let kelvin = v(kelvin)[0]
set kelvin = "$&kelvin"
meas tran window_start when v(xdut.clock)=$&half rise=2
meas tran window_end when v(xdut.latch_p)=$&three_quarters fall=2
let window = window_end - window_start
let middle = window_start + 0.5*window
let gm_p = @m.xreplica_p.msky130_fd_pr__nfet_01v8[gm]
let gm_n = @m.xreplica_n.msky130_fd_pr__nfet_01v8[gm]
meas tran gm_p_mean avg gm_p from=$&window_start to=$&window_end
meas tran gm_n_mean avg gm_n from=$&window_start to=$&window_end
meas tran drain_p_middle find v(xdut.drain_p) at=$&middle
meas tran drain_n_middle find v(xdut.drain_n) at=$&middle
meas tran latch_p_middle find v(xdut.latch_p) at=$&middle
meas tran latch_n_middle find v(xdut.latch_n) at=$&middle
let gm_mean = 0.5*(gm_p_mean + gm_n_mean)
let drain_level = 0.5*(drain_p_middle + drain_n_middle)
let latch_level = 0.5*(latch_p_middle + latch_n_middle)
let bandwidth = 0.5/window
let window_ns = 1e9*window
let gm_mean_us = 1e6*gm_mean
set window = "$&window"
set gm_mean = "$&gm_mean"
set bandwidth = "$&bandwidth"
set drain_level = "$&drain_level"
set half = "$&half"
print window_ns gm_mean_us drain_level latch_level

* mid-window operating point
* The feed resistors drop to 1 mOhm as well, so the probe drives the gate fully and the density is
* referred to a static input like the residue, not through the summing capacitor's divider.
alter vinput_p dc = half
alter vinput_n dc = half
alter rinput_p = 1m
alter rinput_n = 1m
alter vclock dc = supply_level
alter @vclock[pulse] = [ $&supply_level $&supply_level 0 1n 1n 1u 2u ]
alter vhold_dp dc = drain_level
alter vhold_dn dc = drain_level
alter vhold_lp dc = latch_level
alter vhold_ln dc = latch_level
alter lhold_dp = 1e9
alter lhold_dn = 1e9
alter rhold_dp = 1m
alter rhold_dn = 1m
alter rhold_lp = 1m
alter rhold_ln = 1m
delete all

* hold check
* A hold that missed the subcircuit node would sit on a node of its own and carry no current,
* while on the drain it carries the input device's current.
op
let tail_level = v(xdut.tail)
let hold_current_ua = 1e6*abs(lhold_dp#branch)
let gm_hold_us = 1e6*@m.xreplica_p.msky130_fd_pr__nfet_01v8[gm]
print hold_current_ua gm_hold_us
if hold_current_ua < 1
  echo "error: the drain hold does not reach the comparator"
  quit 1
end
alter vgamma_gate dc = $half
alter vgamma_source dc = tail_level
alter vgamma_drain dc = $drain_level
delete all

* density over the window bandwidth
* ngspice has no periodic noise analysis, so this figure is an estimate from .noise at one frozen
* point of the decision, integrated from 1 kHz to 1/(2 Tint).
noise v(xdut.drain_p, xdut.drain_n) vprobe dec 20 1k $bandwidth
let noise_mv = 1000*inoise_total
set noise_mv = "$&noise_mv"

* integration-window estimate
* sigma^2 = 4 k T gamma / (gm Tint), with gm of one input device averaged over the window, because
* the signal charge and the variance of the noise charge both grow with the integral of gm. gamma is
* the kit model's own drain noise of an input device at the mid-window point, read at 1/(2 Tint).
* The model gives about 2 there, against 0.7 to 0.9 for a long device in moderate inversion in
* textbooks, and the estimate must predict the kit's devices.
noise v(gamma_current) vgamma_gate lin 1 $bandwidth $bandwidth
let gamma = mean(onoise_spectrum)^2/(4*1.380649e-23*$kelvin*mean(onoise_spectrum/inoise_spectrum))
let window_noise_mv = 1000*sqrt(4*1.380649e-23*$kelvin*gamma/($gm_mean*$window))
let noise_mv = $noise_mv
let noise_ratio = noise_mv/window_noise_mv
print gamma noise_mv window_noise_mv noise_ratio
rusage time
.endc

.end
