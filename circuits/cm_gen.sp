* Sized from doc/tables/delays.csv. The PMOS is drawn at l=0.2 to keep its power-down leakage
* under 1 nA at ff_hot.
.subckt cm_gen_inv vdd vss in out wn=1 wp=2
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends cm_gen_inv

* series PMOS at twice the inverter's width, so both gates drive alike
.subckt cm_gen_nor vdd vss a b out wn=0.42 wp=2
xmpa stack a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb out b stack vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends cm_gen_nor

.subckt cm_gen vdd vss pd pre doze vcm

* control buffers
xsleep_nor vdd vss pd doze sleep_b cm_gen_nor wn=0.42 wp=2
xsleep_buf vdd vss sleep_b sleep cm_gen_inv wn=0.42 wp=1
xdoze_inv vdd vss doze doze_b cm_gen_inv wn=0.42 wp=1
xpre_inv vdd vss pre pre_a cm_gen_inv wn=2 wp=4
xpre_buf vdd vss pre_a pre_buf cm_gen_inv wn=1 wp=2

* The precharge switches must open together, because each half left on alone pulls vcm by about
* 30 mV/ns. The pass gate stands in for the inverter delay of the foot switch drive. It is sized
* at w=1 on the extracted block, where the opening kicks vcm down at ss_cold and up at ff_hot, so
* that vcm at the first sampling instant after a wake lies about as far off at both corners.
xpass_n pre_a vdd pre_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass_p pre_a vss pre_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* main divider, 16 equal segments, about 1 uA at tt
* The header is off in power-down and in doze. The foot switch stays on in power-down, so vcm
* falls to vss through the lower leg, and opens in doze, so vcm stays on the decoupler for the wake.
* The header is two devices in series, 0.6 um of channel in all, because a contacted device in the
* layout takes no more than 0.5 um. A wider header tracks the precharge level worse over corners.
xheader1 header_mid sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xheader2 main_top sleep header_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xupper1 main_top main_u1 vss sky130_fd_pr__res_high_po w=0.35 l=125
xupper2 main_u1 main_u2 vss sky130_fd_pr__res_high_po w=0.35 l=125
xupper3 main_u2 main_u3 vss sky130_fd_pr__res_high_po w=0.35 l=125
xupper4 main_u3 main_u4 vss sky130_fd_pr__res_high_po w=0.35 l=125
xupper5 main_u4 main_u5 vss sky130_fd_pr__res_high_po w=0.35 l=125
xupper6 main_u5 main_u6 vss sky130_fd_pr__res_high_po w=0.35 l=125
xupper7 main_u6 main_u7 vss sky130_fd_pr__res_high_po w=0.35 l=125
xupper8 main_u7 vcm vss sky130_fd_pr__res_high_po w=0.35 l=125
xlower1 vcm main_l1 vss sky130_fd_pr__res_high_po w=0.35 l=125
xlower2 main_l1 main_l2 vss sky130_fd_pr__res_high_po w=0.35 l=125
xlower3 main_l2 main_l3 vss sky130_fd_pr__res_high_po w=0.35 l=125
xlower4 main_l3 main_l4 vss sky130_fd_pr__res_high_po w=0.35 l=125
xlower5 main_l4 main_l5 vss sky130_fd_pr__res_high_po w=0.35 l=125
xlower6 main_l5 main_l6 vss sky130_fd_pr__res_high_po w=0.35 l=125
xlower7 main_l6 main_l7 vss sky130_fd_pr__res_high_po w=0.35 l=125
xlower8 main_l7 main_bottom vss sky130_fd_pr__res_high_po w=0.35 l=125
xfoot main_bottom doze_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharge divider, about 300 times the main current
* Each switch has about 300 times the W/L of its main counterpart, so the two levels move alike over
* corners. The lower resistor is drawn 0.05 um longer than the upper one to cancel what remains,
* about 2 mV per volt of vdd, which holds the two levels within 0.6 mV of each other at every corner.
xpre_top pre_top pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.3 ad=17.4 as=17.4 pd=120.58 ps=120.58
xpre_upper pre_top vcm vss sky130_fd_pr__res_high_po w=1.41 l=12
xpre_lower vcm pre_bottom vss sky130_fd_pr__res_high_po w=1.41 l=12.05
xpre_foot pre_bottom pre_buf vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* decoupler, 40 units
xdecouple0 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple9 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple10 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple11 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple12 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple13 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple14 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple15 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple16 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple17 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple18 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple19 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple20 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple21 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple22 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple23 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple24 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple25 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple26 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple27 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple28 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple29 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple30 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple31 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple32 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple33 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple34 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple35 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple36 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple37 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple38 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdecouple39 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends cm_gen
