* Sized from doc/tables/delays.csv. The PMOS is drawn at l=0.2 because at l=0.15 it would leak
* about 57 nA/um at ff_hot while off in power-down.
.subckt sampler_inv vdd vss in out wn=1 wp=2
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends sampler_inv

* The NMOS is LVT because a standard-Vt one is about 6 Mohm.um at 0.9 V and ss_cold
* (doc/tables/switches.csv), against 433 kohm.um for LVT. A 0.9 V input then settles to 0.2 mV in
* 60 ns at ss_cold. The PMOS stays standard-Vt, since an LVT one would leak about 400 nA/um at ff_hot
* with 0.9 V across it in hold.
.subckt sampler_gate vdd vss in out gate_n gate_p
xmn in gate_n out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp in gate_p out vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sampler_gate

.subckt sampler vdd vss vinp vinn trk bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0

* trk input
xinput vdd vss trk trkb sampler_inv wn=0.42 wp=1

* gate drivers, one pair per side
xdrive_n_p vdd vss trkb gate_n_p sampler_inv wn=1 wp=2
xdrive_p_p vdd vss gate_n_p gate_p_p sampler_inv wn=1 wp=2
xdrive_n_n vdd vss trkb gate_n_n sampler_inv wn=1 wp=2
xdrive_p_n vdd vss gate_n_n gate_p_n sampler_inv wn=1 wp=2

* positive side
xgatep7 vdd vss vinp bpp7 gate_n_p gate_p_p sampler_gate
xgatep6 vdd vss vinp bpp6 gate_n_p gate_p_p sampler_gate
xgatep5 vdd vss vinp bpp5 gate_n_p gate_p_p sampler_gate
xgatep4 vdd vss vinp bpp4 gate_n_p gate_p_p sampler_gate
xgatep3 vdd vss vinp bpp3 gate_n_p gate_p_p sampler_gate
xgatep2 vdd vss vinp bpp2 gate_n_p gate_p_p sampler_gate
xgatep1 vdd vss vinp bpp1 gate_n_p gate_p_p sampler_gate
xgatep0 vdd vss vinp bpp0 gate_n_p gate_p_p sampler_gate

* negative side
xgaten7 vdd vss vinn bpn7 gate_n_n gate_p_n sampler_gate
xgaten6 vdd vss vinn bpn6 gate_n_n gate_p_n sampler_gate
xgaten5 vdd vss vinn bpn5 gate_n_n gate_p_n sampler_gate
xgaten4 vdd vss vinn bpn4 gate_n_n gate_p_n sampler_gate
xgaten3 vdd vss vinn bpn3 gate_n_n gate_p_n sampler_gate
xgaten2 vdd vss vinn bpn2 gate_n_n gate_p_n sampler_gate
xgaten1 vdd vss vinn bpn1 gate_n_n gate_p_n sampler_gate
xgaten0 vdd vss vinn bpn0 gate_n_n gate_p_n sampler_gate

* gate wiring, estimated at 1 fF of met1 per switch
cwire_np gate_n_p vss 8f
cwire_pp gate_p_p vss 8f
cwire_nn gate_n_n vss 8f
cwire_pn gate_p_n vss 8f
.ends sampler
