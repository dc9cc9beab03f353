* fibsar_core as a schematic with the floorplan's estimate of the wiring between its blocks, to
* ground only (Floorplan, section Nets). The drawn core's extraction carries the real wiring and
* every converter deck simulates that, so this is only for a deck that needs the core as a
* schematic: instance fibsar_core_wired in place of fibsar_core.
.include ../circuits/fibsar_core.sp

.subckt fibsar_core_wired vdd vss vref vinp vinn pd pre trk rst clkc
+ up10 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp cmpb doze

xsampler vdd vss vinp vinn trk bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 sampler

xdac vdd vss vref vcm trk rst up10 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ topp topn fib_dac

* the residue is inverted at the summing nodes, so topn goes to the positive input
xcomparator vdd vss topn topp clkc cmp cmpb comparator

xcm vdd vss pd pre doze vcm cm_gen

* wiring
cwire_topp topp vss 1.0f
cwire_topn topn vss 0.9f
cwire_vcm vcm vss 0.9f
cwire_bpp7 bpp7 vss 22.9f
cwire_bpp6 bpp6 vss 21.0f
cwire_bpp5 bpp5 vss 16.4f
cwire_bpp4 bpp4 vss 14.6f
cwire_bpp3 bpp3 vss 21.5f
cwire_bpp2 bpp2 vss 19.8f
cwire_bpp1 bpp1 vss 12.7f
cwire_bpp0 bpp0 vss 13.4f
cwire_bpn7 bpn7 vss 20.8f
cwire_bpn6 bpn6 vss 19.0f
cwire_bpn5 bpn5 vss 14.0f
cwire_bpn4 bpn4 vss 12.2f
cwire_bpn3 bpn3 vss 19.4f
cwire_bpn2 bpn2 vss 17.8f
cwire_bpn1 bpn1 vss 10.6f
cwire_bpn0 bpn0 vss 11.3f
cwire_trk trk vss 31.6f
cwire_rst rst vss 5.2f
cwire_clkc clkc vss 23.6f
cwire_cmp cmp vss 23.6f
cwire_pd pd vss 40.2f
cwire_pre pre vss 40.3f
cwire_doze doze vss 40.3f
cwire_up10 up10 vss 0.4f
cwire_dn10 dn10 vss 0.4f
cwire_up9 up9 vss 0.4f
cwire_dn9 dn9 vss 0.7f
cwire_up8 up8 vss 0.4f
cwire_dn8 dn8 vss 0.4f
cwire_up7 up7 vss 1.8f
cwire_dn7 dn7 vss 2.4f
cwire_up6 up6 vss 0.4f
cwire_dn6 dn6 vss 0.4f
cwire_up5 up5 vss 3.5f
cwire_dn5 dn5 vss 4.2f
cwire_up4 up4 vss 0.4f
cwire_dn4 dn4 vss 0.4f
cwire_up3 up3 vss 5.3f
cwire_dn3 dn3 vss 6.0f
cwire_up2 up2 vss 1.8f
cwire_dn2 dn2 vss 1.6f
cwire_up1 up1 vss 6.7f
cwire_dn1 dn1 vss 7.7f
cwire_up0 up0 vss 3.6f
cwire_dn0 dn0 vss 3.4f
.ends fibsar_core_wired
