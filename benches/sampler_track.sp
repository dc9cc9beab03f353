sampler tracking error at the sampling instant, full-scale input near nyquist
.param vdd=1.8 vref=1.2

.include ../circuits/sampler.sp
.include ../circuits/fib_dac.sp
.include ../circuits/comparator.sp
.include ../circuits/cm_gen.sp

* A tracking error of 0.1 LSB is under 1 mV, so the default reltol of 1e-3 is too coarse.
* A run at 1e-5 with 1 ns steps gave the same figure within 0.001 LSB at ss_cold. KLU halves the
* CPU time on the extracted ladder.
.option reltol=1e-4 vntol=1e-7 klu

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0
vreference reference 0 {vref}
rreference reference vref 10

* common mode generator, awake, with no precharge and out of idle sleep (doze low)
vpower power 0 0
rpower power pd 100
vprecharge precharge 0 0
rprecharge precharge pre 100
xcm vdd vss pd pre vss vcm cm_gen

* 31/64 MHz full-scale sine through 200 ohm, phase zero at the first sampling instant
* The instants step by 31/64 of a period, so the 32 of them land on 32 different 64ths of the
* period and cover both slopes and both ends of the range.
.param frequency={31e6/64} first=250n
vinput_p inputp 0 sin({vref/2} {vref/2} {frequency} 0 0 {-360*frequency*first})
vinput_n inputn 0 sin({vref/2} {-vref/2} {frequency} 0 0 {-360*frequency*first})
rinput_p inputp vinp 200
rinput_n inputn vinn 200

* trk and rst as in back-to-back conversions at 1 MS/s, with the edges of a small standard cell
vreset reset 0 pulse({vdd} 0 {first} 0.3n 0.3n 812.2n 1u)
rreset reset rst 100
vtrack track 0 pulse({vdd} 0 {first+31.25n} 0.3n 0.3n 749.7n 1u)
rtrack track trk 100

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

* sampler, ladder and comparator held in reset
xsampler vdd vss vinp vinn trk bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 sampler
xdac vdd vss vref vcm trk rst up10 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 topp topn fib_dac
vclockc clockc 0 0
rclockc clockc clkc 100
xcomparator vdd vss topn topp clkc cmp cmpb comparator
ccompare cmp vss 5f
ccompare_b cmpb vss 5f

* the drawn routes of fibsar_core, each net's route capacitance to ground and to other nets lumped
* to vss (Floorplan, section Nets)
cwire_p7 bpp7 vss 52.3f
cwire_p6 bpp6 vss 54.8f
cwire_p5 bpp5 vss 37.9f
cwire_p4 bpp4 vss 39.2f
cwire_p3 bpp3 vss 49.9f
cwire_p2 bpp2 vss 52.8f
cwire_p1 bpp1 vss 32.0f
cwire_p0 bpp0 vss 40.2f
cwire_n7 bpn7 vss 59.8f
cwire_n6 bpn6 vss 49.4f
cwire_n5 bpn5 vss 44.1f
cwire_n4 bpn4 vss 34.3f
cwire_n3 bpn3 vss 57.2f
cwire_n2 bpn2 vss 47.2f
cwire_n1 bpn1 vss 38.8f
cwire_n0 bpn0 vss 35.6f
cwire_vcm vcm vss 30f

* The error is read against the sampler's pins (vinp, vinn), not the sources, so the delay of the
* 200 ohm source into the whole input load does not count against the sampler. The plates and pins
* are read 1 ns before rst falls through vdd/2, ahead of the ladder's own rst buffer, because that
* edge kicks the ladder nodes and the plates with them, which is reset charge injection and not
* tracking error.
.control
set num_threads=1
save v(rst) v(vinp) v(vinn) v(bpp7) v(bpp6) v(bpp5) v(bpp4) v(bpp3) v(bpp2) v(bpp1) v(bpp0)
+ v(bpn7) v(bpn6) v(bpn5) v(bpn4) v(bpn3) v(bpn2) v(bpn1) v(bpn0)
tran 5n 31.3u 0 10n
set wr_singlescale
set wr_vecnames
wrdata sampler_track.dat v(rst) v(vinp) v(vinn) v(bpp7) v(bpp6) v(bpp5) v(bpp4) v(bpp3) v(bpp2)
+ v(bpp1) v(bpp0) v(bpn7) v(bpn6) v(bpn5) v(bpn4) v(bpn3) v(bpn2) v(bpn1) v(bpn0)
rusage time
.endc
.end
