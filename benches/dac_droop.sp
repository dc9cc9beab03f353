fib_dac summing-node droop in hold
.param vdd=1.8 vref=1.2

.include ../circuits/fib_dac.sp
.include ../circuits/sampler.sp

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

* +0.6 V differential, near the top of the input range
vinputp inputp 0 0.9
vinputn inputn 0 0.3
rinputp inputp vinp 200
rinputn inputn vinn 200

* trk and rst
vtrack track 0 pwl(0 {vdd} 125n {vdd} 126n 0)
rtrack track trk 100
vreset reset 0 pwl(0 {vdd} 93.75n {vdd} 94.75n 0)
rreset reset rst 100

* bits held at mid-scale
vlow low 0 0
rup10 low up10 100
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

* ladder and sampler
xdac vdd vss vref vcm trk rst up10 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 topp topn fib_dac
xsampler vdd vss vinp vinn trk bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 sampler

* The comparator input is estimated as one unit cell on each side. The comparator itself is not
* used, because its input capacitance changes with its state and with the residue, so the
* residue away from zero would no longer measure the ladder alone.
xloadp topp vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xloadn topn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* At the default reltol the droop read up to 0.006 LSB with longer steps, against about 2e-4 LSB
* at 1e-5, so reltol is tightened and the hold runs at 5 ns steps.
.option reltol=1e-4

.control
set num_threads=1
save topp topn inputp inputn reference
tran 0.5n 910n 0 5n
linearize topp topn inputp inputn reference
let residue = v(topp) - v(topn)
let input = v(inputp) - v(inputn)
let step = 0.5n

* hold from 30 ns after trk falls, for 750 ns
let start = floor(155n/step + 0.5)
let stop = floor(905n/step + 0.5)
let gain = abs(residue[start]/input[start])
let lsb = gain*2*v(reference)[0]/256
let droop_lsb = abs(residue[stop] - residue[start])/lsb
print gain droop_lsb
rusage time
.endc

.end
