* fibsar StrongARM comparator with NAND SR latch

* Every PMOS of the inverters and NAND gates is drawn at l=0.2, because each of them sits off
* with vdd across it in power-down or hold (doc/tables/leakage.csv).
.subckt comparator_inv vdd vss in out wn=0.42 wp=1
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends comparator_inv

.subckt comparator_nand vdd vss a b out wn=0.84 wp=1
xmpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmnb out b stack vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmna stack a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends comparator_nand

.subckt comparator vdd vss inp inn clkc outp outn

* clock buffer
* the second stage drives 6 um2 of tail and reset gates. against the former 4/8 buffer it costs
* 0.3 ns of decision time at ss_cold and saves 0.4 uA.
xclock_inv vdd vss clkc clock_b comparator_inv wn=0.42 wp=1
xclock_buf vdd vss clock_b clock comparator_inv wn=1.5 wp=3

* tail
* an 8/0.5 tail saved 0.7 uA but took 10.2 ns at the ss_cold crossing with low R and C, against
* 9.8 ns at 16/0.5. a 4/0.5 tail stretched the decision at ff_hot, and the converter then made
* five times as many decisions against the residue.
xtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input pair
* 53 um2 a device gives 0.65 mV of pair sigma at 3.356 mV.um. the channel charge that forms when
* the tail turns on pulls the summing nodes down, and the ladder turns part of that dip into a
* differential error, so the area stays near the sigma budget and no larger. a narrower 32/1.7 pair
* of the same area was slower and doubled the wrong decisions.
xinput_p drain_p inp tail vss sky130_fd_pr__nfet_01v8 w=40 l=1.33 ad=11.6 as=11.6 pd=80.58 ps=80.58
xinput_n drain_n inn tail vss sky130_fd_pr__nfet_01v8 w=40 l=1.33 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cross-coupled pair
* the nmos pair carries about a tenth of its threshold mismatch to the input and stays at 3.2 um2,
* where it adds about 0.24 mV to the offset sigma. the pmos pair at 2 um decides a little faster
* than at 3 um, because it loads the latch nodes less.
xlatch_np latch_p latch_n drain_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlatch_nn latch_n latch_p drain_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlatch_pp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_pn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset
* short, so that 1 um restores the drains to within 4 mV of vdd at ss_cold. the offset moves by
* less than 0.01 mV per mV of reset threshold, against 0.02 to 0.03 for the former 3/2 devices.
xreset_lp latch_p clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_ln latch_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_dp drain_p clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_dn drain_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output latch
* latch_p falls when inp wins, which sets outp. the gates are 1.5 times the default, which is
* enough for the drawn output wiring.
xset vdd vss latch_p outn outp comparator_nand wn=1.26 wp=1.5
xclear vdd vss latch_n outp outn comparator_nand wn=1.26 wp=1.5

.ends comparator
