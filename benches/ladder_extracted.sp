fibsar ladder_extracted: drawn ladder weights against the input gain, comparator as the load
.param vdd=1.8 vref=1.2
.param period=62.5n restart=1u

.include ../circuits/fib_dac.sp
.include ../circuits/sampler.sp
.include ../circuits/comparator.sp

.include ladder.inc

* The comparator loads the summing nodes with its clock held low, the state in which the ladder
* settles before every decision. Clocking it here would add its kickback to the residue.
vclock clock 0 0
rclock clock clkc 100
xcomparator vdd vss topn topp clkc outp outn comparator
cout_p outp vss 5f
cout_n outn vss 5f

.end
