# String case in the activity testbench

The first gate-level activity testbench chose its mode with a `case` on a string read by `$value$plusargs`. Icarus 13 compiled it, but vvp stopped with "%cmp/u operand width mismatch" at the first comparison, and every mode ran the same branch. The testbench now compares the string in an if-else chain, which vvp runs correctly.
