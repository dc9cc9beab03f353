* Sized from doc/tables/delays.csv. The PMOS is drawn at l=0.2 because at l=0.15 it would leak
* about 57 nA/um at ff_hot while off in power-down.
.subckt sampler_inv vdd vss in out wn=1 wp=2
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends sampler_inv

* Both devices are LVT. Near 0.9 V at ss_cold a standard-Vt PMOS is 1340 kohm.um and the LVT
* NMOS 433 kohm.um (doc/tables/switches.csv), against 27 kohm.um for an LVT PMOS. In hold the
* PMOS gate sits at vdd, at least 0.42 V above both terminals, so the LVT PMOS leaks only about
* 2 pA/um at ff_hot (doc/tables/hold.csv).
.subckt sampler_gate vdd vss in out gate_n gate_p

* 8 um, because up to about 0.8 V at ss_cold the NMOS still carries most of the current
xmn in gate_n out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 20 um at the LVT minimum length, about 1.3 kohm with the NMOS at 0.9 V and ss_cold
xmp in gate_p out vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends sampler_gate

.subckt sampler vdd vss vinp vinn trk bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0

* trk input, sized for the two gate_n drivers
xinput vdd vss trk trkb sampler_inv wn=1 wp=2

* gate drivers, one pair per side
* Each gate_p line carries about 530 fF of PMOS gate and each gate_n line about 150 fF, so the
* drivers switch them in under 1 ns at ss_cold (doc/tables/delays.csv).
xdrive_n_p vdd vss trkb gate_n_p sampler_inv wn=2 wp=4
xdrive_p_p vdd vss gate_n_p gate_p_p sampler_inv wn=4 wp=8
xdrive_n_n vdd vss trkb gate_n_n sampler_inv wn=2 wp=4
xdrive_p_n vdd vss gate_n_n gate_p_n sampler_inv wn=4 wp=8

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

.ends sampler
