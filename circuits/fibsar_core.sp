* fibsar converter core
.include sampler.sp
.include fib_dac.sp
.include comparator.sp
.include cm_gen.sp

.subckt fibsar_core vdd vss vref vinp vinn pd pre trk rst clkc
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

.ends fibsar_core
