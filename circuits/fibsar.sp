* fibsar macro: the drawn core beside the logic's routed netlist, which `make macro` writes from
* the flow's final database (flow/netlist.tcl) and which is not committed
.include fibsar_core.sp
.include ../build/macro_flow/sar_ctrl.cdl

.subckt fibsar vdda vccd vss vref vinp vinn clk pd start idle data[7] data[6] data[5] data[4]
+ data[3] data[2] data[1] data[0] valid raw[11] raw[10] raw[9] raw[8] raw[7] raw[6] raw[5]
+ raw[4] raw[3] raw[2] raw[1] raw[0]

* the analog blocks on vdda, the logic on vccd, one ground
xcore vdda vss vref vinp vinn pd pre trk rst clkc up10 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp cmpb doze fibsar_core
xlogic clk clkc cmp data[0] data[1] data[2] data[3] data[4] data[5] data[6] data[7] dn0 dn10 dn1
+ dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 doze idle pd pre raw[0] raw[10] raw[11] raw[1] raw[2] raw[3]
+ raw[4] raw[5] raw[6] raw[7] raw[8] raw[9] rst start trk up0 up10 up1 up2 up3 up4 up5 up6 up7
+ up8 up9 valid vss vccd sar_ctrl

.ends fibsar
