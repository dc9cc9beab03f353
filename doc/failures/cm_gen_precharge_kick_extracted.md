# Precharge kick of the drawn cm_gen at ss_cold

On the extracted cm_gen, vcm lay 11.5 mV below its settled level at the first sampling instant of the wake bench at ss_cold, against the 10 mV row, where the schematic gave 8.1 mV. Two parts add up. The precharge reaches only about 99.5 % of its level in its window at ss_cold, 3.6 mV short, and the 1 uA divider can't make that up before the sampling instant. The opening of the precharge switches then kicked vcm down by 6.3 mV, against 3.6 mV on the schematic, because the drawn wiring of pre_b and pre_buf moves the instants at which the two switches open. The pass gate that delays the top switch was cut from w=2 to w=1, which moves the kick up at every corner: the wake error became 6.9 mV low at ss_cold and 7.3 mV high at ff_hot. A stronger precharge does not help, because the kick grows with its current.
