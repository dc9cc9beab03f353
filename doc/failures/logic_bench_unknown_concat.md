# Unknown comparator in the logic bench

The logic bench in Icarus 13 (vvp on benches/logic/sar_ctrl_tb.sv) counted 47088 failures once its precharge read was mended, and the printed ones had up, dn, raw and the code at x from the second comparison on. The ideal comparator drove cmp to x when `$isunknown({up, dn})` was 1, and that call returned 1 at the first clkc pulse while both ports read 00000000000 and `$isunknown` of each port alone returned 0. The first x decision then reached the SAR register and every later one followed. The bench now tests up and dn with one call each, and the same run counts 0 failures. The quirk did not appear in a small module built for the purpose, so the reset test compares each output bit with 0 and 1 rather than relying on `$isunknown`.
