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
* The second stage drives the tail and four reset gates, about 20 fF, in 0.3 ns at ss_cold
* (doc/tables/delays.csv).
xclock_inv vdd vss clkc clock_b comparator_inv wn=0.42 wp=1
xclock_buf vdd vss clock_b clock comparator_inv wn=1 wp=2

* tail
* At w=8 the decision takes 8.2 ns at ss_cold, so about 1.8 ns are left for the extracted drain
* wiring. The noise stays near 0.17 mV at tt, because the window is now set mostly by the latch.
xtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair
* WL = 64 um2 gives 0.59 mV of pair sigma at 3.356 mV.um per device, inside the 0.8 mV budget with
* the latch and reset devices added. The length grows, not the width, because the width sets the
* gate-drain charge that lifts the drains at turn-on (a wider pair raised the offset before).
* Integration starts near vgs = 0.5 V, where doc/tables/gmid.csv gives gm/ID of about 24 at l = 1,
* its longest length, so the pair works in weak inversion.
xinput_p drain_p inp tail vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xinput_n drain_n inn tail vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* cross-coupled pair
* The NMOS pair carries a small part of its threshold mismatch to the input. At 2.4 um2 it took
* about 0.3 mV off the worst of five samples against 1.6 um2, while a longer device slowed the
* decision by 3 ns at ss_cold. The PMOS pair turns on late and adds almost nothing.
xlatch_np latch_p latch_n drain_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlatch_nn latch_n latch_p drain_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlatch_pp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_pn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset
* The drains overshoot vdd when the tail turns on, so the drain reset PMOS conduct backwards for a
* moment and their threshold mismatch reaches the input. At l=2 their sigma is 4 mV per device,
* against 15 mV at minimum size, which moved the offset by several mV.
xreset_lp latch_p clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_ln latch_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_dp drain_p clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_dn drain_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output latch
* latch_p falls when inp wins, which sets outp.
xset vdd vss latch_p outn outp comparator_nand
xclear vdd vss latch_n outp outn comparator_nand

* estimated wire, about 0.1 fF per um of met1
* The drain and tail nets run along the input devices, the others about 20 um.
cwire_dp drain_p vss 4f
cwire_dn drain_n vss 4f
cwire_lp latch_p vss 2f
cwire_ln latch_n vss 2f
cwire_tail tail vss 4f
cwire_clock clock vss 2f

.ends comparator
