* cm_gen settling after power-down release

.param vdd=1.8 vref=1.2
.include ../circuits/cm_gen.sp

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* release and precharge pulse
vpd pd_source 0 pwl(0 {vdd} 200n {vdd} 201n 0)
rpd pd_source pd 100
vpre pre_source 0 pwl(0 0 200n 0 201n {vdd} 337.5n {vdd} 338.5n 0)
rpre pre_source pre 100

xdut vdd 0 pd pre 0 vcm cm_gen

* estimated reset load of the DAC, 54 units
xreset0 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset2 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset3 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset4 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset5 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset6 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset7 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset8 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset9 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset10 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset11 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset12 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset13 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset14 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset15 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset16 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset17 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset18 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset19 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset20 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset21 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset22 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset23 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset24 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset25 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset26 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset27 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset28 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset29 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset30 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset31 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset32 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset33 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset34 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset35 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset36 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset37 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset38 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset39 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset40 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset41 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset42 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset43 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset44 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset45 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset46 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset47 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset48 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset49 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset50 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset51 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset52 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreset53 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* comparator inputs, about one unit each
xinput0 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xinput1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* The default reltol put vcm at the first sample up to 1.1 mV off runs at 1e-5, and 1e-4 comes
* within 0.1 mV at every corner, which lets the 40 us tail run at 5 ns steps.
.option reltol=1e-4

.control
set num_threads=1
save v(vcm) v(pd) v(supply)
tran 0.5n 40000n 0 5n

let pd_level = v(pd)/v(supply)
meas tran release when pd_level=0.5 fall=1
meas tran final avg v(vcm) from=39900n to=40000n
let error = abs(v(vcm) - final)
meas tran settled when error=0.02 cross=last

* first sampling instant, 293 ns after the release
meas tran sample find v(vcm) at=493.5n

let settle_ns = (settled - release)*1e9
let vcm_error_mv = abs(sample - final)*1e3
let vcm_v = final
print settle_ns vcm_error_mv vcm_v
rusage time
.endc

.end
