fibsar step settling: the 144 move against the decision that follows it, and the summing-node capacitance
.param vdd=1.8 vref=1.2
.param period=62.5n

.include ../../circuits/fib_dac.sp
.include ../../circuits/sampler.sp
.include ../../circuits/comparator.sp

* The settling left at the decision is a few ppm of the step, so reltol is tightened. A run at
* 1e-5 with 0.1 ns steps gave the same fraction within 1e-6 on the extracted ladder at tt.
.option reltol=1e-4 vntol=1e-7

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0
vreference reference 0 {vref}
rreference reference vref 10

* The common-mode generator is estimated as 1 kohm with a MIM decoupler of about 2 pF.
vcommon common 0 {vdd/2}
rcommon common vcm 1k
xdecouple vcm vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* +0.25 V differential, held
vinputp inputp 0 0.725
vinputn inputn 0 0.475
rinputp inputp vinp 200
rinputn inputn vinn 200

* trk and rst as in the converter, sampling at 1.5 cycles
vtrack track 0 pwl(0 {vdd} 125n {vdd} 126n 0)
rtrack track trk 100
vreset reset 0 pwl(0 {vdd} 93.75n {vdd} 94.75n 0)
rreset reset rst 100

* the first move (up10) at cycle 3, every other bit at mid-scale
vup10 sup10 0 pwl(0 0 {3*period} 0 {3*period+1n} {vdd})
rup10 sup10 up10 100
vlow low 0 0
rup9 low up9 100
rup8 low up8 100
rup7 low up7 100
rup6 low up6 100
rup5 low up5 100
rup4 low up4 100
rup3 low up3 100
rup2 low up2 100
rup1 low up1 100
rup0 low up0 100
rdn10 low dn10 100
rdn9 low dn9 100
rdn8 low dn8 100
rdn7 low dn7 100
rdn6 low dn6 100
rdn5 low dn5 100
rdn4 low dn4 100
rdn3 low dn3 100
rdn2 low dn2 100
rdn1 low dn1 100
rdn0 low dn0 100

* A 10 fC charge is pushed into topp alone at 600 ns. Its step gives the capacitance that
* topp presents with every ladder node floating, which sets the kT/C noise frozen when rst opens.
ikick 0 topp pulse(0 1u 600n 1n 1n 9n 10u)

* ladder, sampler and comparator load
xdac vdd vss vref vcm trk rst up10 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 topp topn fib_dac
xsampler vdd vss vinp vinn trk bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 sampler
vclock clock 0 0
rclock clock clkc 100
xcomparator vdd vss topn topp clkc outp outn comparator
cout_p outp vss 5f
cout_n outn vss 5f

* The decision after the move is taken half a cycle after the move's source edge, which counts
* the ladder's own buffer delay against the settling. The final level is read 300 ns later.
.control
set num_threads=1
save topp topn
tran 0.5n 660n 0 5n
let residue = v(topp) - v(topn)
let period = 62.5n
let move_time = 3*period
let decision_time = 3.5*period
let final_time = move_time + 300n
meas tran before find residue at=$&move_time
meas tran at_decision find residue at=$&decision_time
meas tran final find residue at=$&final_time
meas tran kick_before find v(topp) at=595n
meas tran kick_after find v(topp) at=640n
let step_v = final - before
let settling_fraction = (at_decision - final)/step_v
let charge = 1u*10n
let top_capacitance_ff = 1e15*charge/(kick_after - kick_before)
print step_v settling_fraction top_capacitance_ff
rusage time
.endc
.end
