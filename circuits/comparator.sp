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
* The second stage drives the tail and the four reset gates, about 32 um2 of gate. For a 2/4
* inverter into 150 fF doc/tables/delays.csv gives 0.54 ns at ss_cold, so it is drawn at 4/8. A 3/6
* buffer behind a 1/2 first stage cost 0.16 ns of decision time at ss_cold on the extracted block.
xclock_inv vdd vss clkc clock_b comparator_inv wn=1.5 wp=3
xclock_buf vdd vss clock_b clock comparator_inv wn=4 wp=8

* tail
* Wide, so the input pair sets the evaluation current. The noise stays under 0.2 mV at every
* corner, because the integration window is now set mostly by the latch.
xtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input pair
* WL = 64 um2 gives 0.59 mV of pair sigma at 3.356 mV.um per device, inside the 0.8 mV budget with
* the latch and reset devices added. At l = 2 the pair limited the current so much that the
* extracted block took 13 ns at ss_cold, so the area is reached with the width. Integration starts
* near vgs = 0.5 V, where doc/tables/gmid.csv gives gm/ID of about 24 at l = 1, so the pair works
* in weak inversion.
xinput_p drain_p inp tail vss sky130_fd_pr__nfet_01v8 w=48 l=1.33 ad=13.92 as=13.92 pd=96.58 ps=96.58
xinput_n drain_n inn tail vss sky130_fd_pr__nfet_01v8 w=48 l=1.33 ad=13.92 as=13.92 pd=96.58 ps=96.58

* cross-coupled pair
* The NMOS pair carries a small part of its threshold mismatch to the input, and at 3.2 um2 it
* took 0.3 mV off the worst of five samples against 1.6 um2. Longer devices slowed the decision by
* 3 ns at ss_cold. The PMOS pair is 3 um wide so that regeneration overtakes the common-mode fall
* of the latch nodes before they reach the threshold of the NAND gates.
xlatch_np latch_p latch_n drain_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlatch_nn latch_n latch_p drain_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlatch_pp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatch_pn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* reset
* The drains overshoot vdd when the tail turns on, so the drain reset PMOS conduct backwards for a
* moment and their threshold mismatch reaches the input. At l=2 their sigma is 4 mV per device,
* against 15 mV at minimum size, which moved the offset by several mV. They are 3 um wide, because
* at 1 um the drains of the extracted block were still 0.3 V low after the reset phase at ss_cold,
* which left a memory of the last decision of up to 5 mV.
xreset_lp latch_p clock vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreset_ln latch_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreset_dp drain_p clock vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreset_dn drain_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output latch
* latch_p falls when inp wins, which sets outp. The gates are twice the default to drive the
* drawn output wiring, which took 0.8 ns at ss_cold with the default gates.
xset vdd vss latch_p outn outp comparator_nand wn=1.68 wp=2
xclear vdd vss latch_n outp outn comparator_nand wn=1.68 wp=2

.ends comparator
