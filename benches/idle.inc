* converter for the idle benches, with the logic's power-down and two outputs held by the bench
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vreference vref_source 0 {vref}
rreference vref_source vref 10

rinput_p vinp_source vinp 200
rinput_n vinn_source vinn 200

xcore vdd 0 vref vinp vinn pd_pin pre trk rst clkc
+ up10 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp cmpb doze fibsar_core
ccompare cmp 0 5f
ccompare_b cmpb 0 5f

* The logic reads its own pd (pd_logic), so the bench can clear it without discharging vcm.
abridge_in [clk pd_logic start idle cmp hold] [clk_d pd_d start_d idle_d cmp_d hold_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

acontrol [clk_d pd_d start_d idle_d cmp_d]
+ [doze_d trk_d rst_d clkc_d pre_d valid_d u10_d u9_d u8_d u7_d u6_d u5_d u4_d u3_d u2_d u1_d u0_d
+ d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+ q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d r11_d r10_d r9_d r8_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d]
+ sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cosim.vvp"]

* While hold is high the core sees doze, trk and rst high and pre low, the levels that it holds in
* doze, so the operating point, the logic's clear and its precharge never reach the held state.
ahold_bar hold_d hold_bar_d hold_inverter
.model hold_inverter d_inverter rise_delay=50p fall_delay=50p input_load=1f
adoze_hold [doze_d hold_d] doze_held hold_or
.model hold_or d_or rise_delay=50p fall_delay=50p input_load=1f
atrk_hold [trk_d hold_d] trk_held hold_or
arst_hold [rst_d hold_d] rst_held hold_or
apre_hold [pre_d hold_bar_d] pre_held hold_and
.model hold_and d_and rise_delay=50p fall_delay=50p input_load=1f

* outputs at the corner's vdd, with edges of a small standard cell
abridge_out [doze_held trk_held rst_held clkc_d pre_held u10_d u9_d u8_d u7_d u6_d u5_d u4_d u3_d u2_d u1_d u0_d
+ d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d valid_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+ [doze trk rst clkc pre up10 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 valid q7 q6 q5 q4 q3 q2 q1 q0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd} input_load=1f t_rise=0.3n t_fall=0.3n
