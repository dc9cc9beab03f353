* Every PMOS is drawn at l=0.2, because at l=0.15 it would leak about 57 nA/um at ff_hot while
* off in power-down (doc/tables/leakage.csv).
.subckt fib_dac_inv in out vdd vss wn=0.42 wp=1
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends fib_dac_inv

* The PMOS passes vref with its well on vref and is about 4 kohm at ss_cold, the NMOS about
* 1.7 kohm (doc/tables/switches.csv), which keeps the settling time constant well under 1 ns.
.subckt fib_dac_switch in out vref vss
xmp out in vref vref sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends fib_dac_switch

* The same switch with split gates, so both devices are off while trk is high and the sampler
* drives the plate.
.subckt fib_dac_tristate state trk trk_inv out vdd vref vss

* pull-up gate, nand of trk_inv and state
xmp1 pullup trk_inv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 pullup state vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 pullup trk_inv stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2 stack state vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pull-down gate, nor of trk and state
xmp3 upper trk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4 pulldown state upper vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 pulldown trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn4 pulldown state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference switch
xmp5 out pullup vref vref sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn5 out pulldown vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends fib_dac_tristate

* Standard-Vt NMOS does not pass vcm at ss_cold (6 Mohm.um near 0.9 V) and no LVT PMOS may sit
* off in hold, so the reset switch is one nfet_01v8_lvt, about 13 kohm at 0.81 V and ss_cold.
.subckt fib_dac_reset node gate vcm vss
xmn node gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends fib_dac_reset

.subckt fib_dac vdd vss vref vcm trk rst up10 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 topp topn

* trk and rst buffers, sized for 16 and 26 gates
xtrk1 trk trk_inv vdd vss fib_dac_inv wn=1 wp=2
xtrk2 trk_inv trk_buf vdd vss fib_dac_inv wn=1 wp=2
xrst1 rst rst_inv vdd vss fib_dac_inv wn=0.42 wp=1
xrst2 rst_inv rst_buf vdd vss fib_dac_inv wn=2 wp=4

* bit buffers, minimum inverters at 0.36 ns into 10 fF at ss_cold (doc/tables/delays.csv)
xup10a up10 up10_inv vdd vss fib_dac_inv
xup10b up10_inv up10_buf vdd vss fib_dac_inv
xup9a up9 up9_inv vdd vss fib_dac_inv
xup9b up9_inv up9_buf vdd vss fib_dac_inv
xup8a up8 up8_inv vdd vss fib_dac_inv
xup8b up8_inv up8_buf vdd vss fib_dac_inv
xup7a up7 up7_inv vdd vss fib_dac_inv
xup7b up7_inv up7_buf vdd vss fib_dac_inv
xup6a up6 up6_inv vdd vss fib_dac_inv
xup6b up6_inv up6_buf vdd vss fib_dac_inv
xup5a up5 up5_inv vdd vss fib_dac_inv
xup5b up5_inv up5_buf vdd vss fib_dac_inv
xup4a up4 up4_inv vdd vss fib_dac_inv
xup4b up4_inv up4_buf vdd vss fib_dac_inv
xup3a up3 up3_inv vdd vss fib_dac_inv
xup3b up3_inv up3_buf vdd vss fib_dac_inv
xup2a up2 up2_inv vdd vss fib_dac_inv
xup2b up2_inv up2_buf vdd vss fib_dac_inv
xup1a up1 up1_inv vdd vss fib_dac_inv
xup1b up1_inv up1_buf vdd vss fib_dac_inv
xup0a up0 up0_inv vdd vss fib_dac_inv
xup0b up0_inv up0_buf vdd vss fib_dac_inv
xdn10a dn10 dn10_inv vdd vss fib_dac_inv
xdn10b dn10_inv dn10_buf vdd vss fib_dac_inv
xdn9a dn9 dn9_inv vdd vss fib_dac_inv
xdn9b dn9_inv dn9_buf vdd vss fib_dac_inv
xdn8a dn8 dn8_inv vdd vss fib_dac_inv
xdn8b dn8_inv dn8_buf vdd vss fib_dac_inv
xdn7a dn7 dn7_inv vdd vss fib_dac_inv
xdn7b dn7_inv dn7_buf vdd vss fib_dac_inv
xdn6a dn6 dn6_inv vdd vss fib_dac_inv
xdn6b dn6_inv dn6_buf vdd vss fib_dac_inv
xdn5a dn5 dn5_inv vdd vss fib_dac_inv
xdn5b dn5_inv dn5_buf vdd vss fib_dac_inv
xdn4a dn4 dn4_inv vdd vss fib_dac_inv
xdn4b dn4_inv dn4_buf vdd vss fib_dac_inv
xdn3a dn3 dn3_inv vdd vss fib_dac_inv
xdn3b dn3_inv dn3_buf vdd vss fib_dac_inv
xdn2a dn2 dn2_inv vdd vss fib_dac_inv
xdn2b dn2_inv dn2_buf vdd vss fib_dac_inv
xdn1a dn1 dn1_inv vdd vss fib_dac_inv
xdn1b dn1_inv dn1_buf vdd vss fib_dac_inv
xdn0a dn0 dn0_inv vdd vss fib_dac_inv
xdn0b dn0_inv dn0_buf vdd vss fib_dac_inv

* A halves rest at vref and B halves at vss. A move up takes the p side B half to vref and the
* n side A half to vss, a move down the p side A half to vss and the n side B half to vref.

* p side reference switches
xe1p_a dn10_inv trk_buf trk_inv bpp7 vdd vref vss fib_dac_tristate
xe1p_b up10_buf trk_buf trk_inv bpp6 vdd vref vss fib_dac_tristate
xo1p_a dn9_inv trk_buf trk_inv bpp5 vdd vref vss fib_dac_tristate
xo1p_b up9_buf trk_buf trk_inv bpp4 vdd vref vss fib_dac_tristate
xe2p_a dn8_buf e2p_a vref vss fib_dac_switch
xe2p_b up8_inv e2p_b vref vss fib_dac_switch
xo2p_a dn7_buf o2p_a vref vss fib_dac_switch
xo2p_b up7_inv o2p_b vref vss fib_dac_switch
xe3p_a dn6_inv trk_buf trk_inv bpp3 vdd vref vss fib_dac_tristate
xe3p_b up6_buf trk_buf trk_inv bpp2 vdd vref vss fib_dac_tristate
xo3p_a dn5_buf o3p_a vref vss fib_dac_switch
xo3p_b up5_inv o3p_b vref vss fib_dac_switch
xe4p_a dn4_buf e4p_a vref vss fib_dac_switch
xe4p_b up4_inv e4p_b vref vss fib_dac_switch
xo4p_a dn3_buf o4p_a vref vss fib_dac_switch
xo4p_b up3_inv o4p_b vref vss fib_dac_switch
xe5p_a dn2_buf e5p_a vref vss fib_dac_switch
xe5p_b up2_inv e5p_b vref vss fib_dac_switch
xo5p_a dn1_inv trk_buf trk_inv bpp1 vdd vref vss fib_dac_tristate
xo5p_b up1_buf trk_buf trk_inv bpp0 vdd vref vss fib_dac_tristate
xe6p_a dn0_buf e6p_a vref vss fib_dac_switch
xe6p_b up0_inv e6p_b vref vss fib_dac_switch
xo6p_a vss o6p_a vref vss fib_dac_switch
xo6p_b vdd o6p_b vref vss fib_dac_switch

* n side reference switches
xe1n_a up10_inv trk_buf trk_inv bpn7 vdd vref vss fib_dac_tristate
xe1n_b dn10_buf trk_buf trk_inv bpn6 vdd vref vss fib_dac_tristate
xo1n_a up9_inv trk_buf trk_inv bpn5 vdd vref vss fib_dac_tristate
xo1n_b dn9_buf trk_buf trk_inv bpn4 vdd vref vss fib_dac_tristate
xe2n_a up8_buf e2n_a vref vss fib_dac_switch
xe2n_b dn8_inv e2n_b vref vss fib_dac_switch
xo2n_a up7_buf o2n_a vref vss fib_dac_switch
xo2n_b dn7_inv o2n_b vref vss fib_dac_switch
xe3n_a up6_inv trk_buf trk_inv bpn3 vdd vref vss fib_dac_tristate
xe3n_b dn6_buf trk_buf trk_inv bpn2 vdd vref vss fib_dac_tristate
xo3n_a up5_buf o3n_a vref vss fib_dac_switch
xo3n_b dn5_inv o3n_b vref vss fib_dac_switch
xe4n_a up4_buf e4n_a vref vss fib_dac_switch
xe4n_b dn4_inv e4n_b vref vss fib_dac_switch
xo4n_a up3_buf o4n_a vref vss fib_dac_switch
xo4n_b dn3_inv o4n_b vref vss fib_dac_switch
xe5n_a up2_buf e5n_a vref vss fib_dac_switch
xe5n_b dn2_inv e5n_b vref vss fib_dac_switch
xo5n_a up1_inv trk_buf trk_inv bpn1 vdd vref vss fib_dac_tristate
xo5n_b dn1_buf trk_buf trk_inv bpn0 vdd vref vss fib_dac_tristate
xe6n_a up0_buf e6n_a vref vss fib_dac_switch
xe6n_b dn0_inv e6n_b vref vss fib_dac_switch
xo6n_a vss o6n_a vref vss fib_dac_switch
xo6n_b vdd o6n_b vref vss fib_dac_switch

* p side shunt halves
xshunt_e1p_a e1p bpp7 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_e1p_b e1p bpp6 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_e2p_a e2p e2p_a sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_e2p_b e2p e2p_b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_e3p_a e3p bpp3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_e3p_b e3p bpp2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_e4p_a e4p e4p_a sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_e4p_b e4p e4p_b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_e5p_a e5p e5p_a sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_e5p_b e5p e5p_b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_e6p_a e6p e6p_a sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_e6p_b e6p e6p_b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_o1p_a o1p bpp5 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_o1p_b o1p bpp4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_o2p_a o2p o2p_a sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_o2p_b o2p o2p_b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_o3p_a o3p o3p_a sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_o3p_b o3p o3p_b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_o4p_a o4p o4p_a sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_o4p_b o4p o4p_b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_o5p_a o5p bpp1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_o5p_b o5p bpp0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_o6p_a o6p o6p_a sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_o6p_b o6p o6p_b sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* p side even ladder
xcouple_e1p_1 topp e1p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcouple_e1p_2 topp e1p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_e2p_1 e1p e2p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_e2p_2 e1p e2p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_e3p_1 e2p e3p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_e3p_2 e2p e3p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_e4p_1 e3p e4p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_e4p_2 e3p e4p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_e5p_1 e4p e5p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_e5p_2 e4p e5p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_e6p_1 e5p e6p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_e6p_2 e5p e6p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xend_e6p_1 e6p vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xend_e6p_2 e6p vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* p side odd ladder
xcouple_o1p topp o1p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_o2p_1 o1p o2p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_o2p_2 o1p o2p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_o3p_1 o2p o3p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_o3p_2 o2p o3p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_o4p_1 o3p o4p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_o4p_2 o3p o4p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_o5p_1 o4p o5p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_o5p_2 o4p o5p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_o6p_1 o5p o6p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_o6p_2 o5p o6p sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* Every ladder node carries a wiring parasitic p to ground that the layout cannot remove. The layout
* adds p to every series capacitor, the even coupling and the even termination, and p/2 to the odd
* coupling, as met1 and met2 finger capacitors, so the weights stay exact. They follow the wiring
* over corners where a MIM piece would not, and they exist in the extracted netlist only, where
* their counterpart p lives too.

* n side shunt halves
xshunt_e1n_a e1n bpn7 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_e1n_b e1n bpn6 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_e2n_a e2n e2n_a sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_e2n_b e2n e2n_b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_e3n_a e3n bpn3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_e3n_b e3n bpn2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_e4n_a e4n e4n_a sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_e4n_b e4n e4n_b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_e5n_a e5n e5n_a sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_e5n_b e5n e5n_b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_e6n_a e6n e6n_a sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_e6n_b e6n e6n_b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_o1n_a o1n bpn5 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_o1n_b o1n bpn4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_o2n_a o2n o2n_a sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_o2n_b o2n o2n_b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_o3n_a o3n o3n_a sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_o3n_b o3n o3n_b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_o4n_a o4n o4n_a sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_o4n_b o4n o4n_b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_o5n_a o5n bpn1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_o5n_b o5n bpn0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_o6n_a o6n o6n_a sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xshunt_o6n_b o6n o6n_b sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* n side even ladder
xcouple_e1n_1 topn e1n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcouple_e1n_2 topn e1n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_e2n_1 e1n e2n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_e2n_2 e1n e2n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_e3n_1 e2n e3n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_e3n_2 e2n e3n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_e4n_1 e3n e4n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_e4n_2 e3n e4n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_e5n_1 e4n e5n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_e5n_2 e4n e5n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_e6n_1 e5n e6n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_e6n_2 e5n e6n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xend_e6n_1 e6n vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xend_e6n_2 e6n vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* n side odd ladder
xcouple_o1n topn o1n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_o2n_1 o1n o2n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_o2n_2 o1n o2n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_o3n_1 o2n o3n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_o3n_2 o2n o3n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_o4n_1 o3n o4n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_o4n_2 o3n o4n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_o5n_1 o4n o5n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_o5n_2 o4n o5n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_o6n_1 o5n o6n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xseries_o6n_2 o5n o6n sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* resets
xreset_topp topp rst_buf vcm vss fib_dac_reset
xreset_e1p e1p rst_buf vcm vss fib_dac_reset
xreset_e2p e2p rst_buf vcm vss fib_dac_reset
xreset_e3p e3p rst_buf vcm vss fib_dac_reset
xreset_e4p e4p rst_buf vcm vss fib_dac_reset
xreset_e5p e5p rst_buf vcm vss fib_dac_reset
xreset_e6p e6p rst_buf vcm vss fib_dac_reset
xreset_o1p o1p rst_buf vcm vss fib_dac_reset
xreset_o2p o2p rst_buf vcm vss fib_dac_reset
xreset_o3p o3p rst_buf vcm vss fib_dac_reset
xreset_o4p o4p rst_buf vcm vss fib_dac_reset
xreset_o5p o5p rst_buf vcm vss fib_dac_reset
xreset_o6p o6p rst_buf vcm vss fib_dac_reset
xreset_topn topn rst_buf vcm vss fib_dac_reset
xreset_e1n e1n rst_buf vcm vss fib_dac_reset
xreset_e2n e2n rst_buf vcm vss fib_dac_reset
xreset_e3n e3n rst_buf vcm vss fib_dac_reset
xreset_e4n e4n rst_buf vcm vss fib_dac_reset
xreset_e5n e5n rst_buf vcm vss fib_dac_reset
xreset_e6n e6n rst_buf vcm vss fib_dac_reset
xreset_o1n o1n rst_buf vcm vss fib_dac_reset
xreset_o2n o2n rst_buf vcm vss fib_dac_reset
xreset_o3n o3n rst_buf vcm vss fib_dac_reset
xreset_o4n o4n rst_buf vcm vss fib_dac_reset
xreset_o5n o5n rst_buf vcm vss fib_dac_reset
xreset_o6n o6n rst_buf vcm vss fib_dac_reset

.ends fib_dac
