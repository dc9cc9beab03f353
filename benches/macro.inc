* the macro with each supply through its own source resistance
vanalog vdda_source 0 {vdd}
ranalog vdda_source vdda 1
vlogic vccd_source 0 {vdd}
rlogic vccd_source vccd 1
vreference vref_source 0 {vref}
rreference vref_source vref 10

xmacro vdda vccd 0 vref vinp vinn clk pd start idle
+ data7 data6 data5 data4 data3 data2 data1 data0 valid
+ raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 fibsar
