* ladder stimulus and weight measurement, shared by the weight benches
* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0
vreference reference 0 {vref}
rreference reference vref 10

* The common-mode generator is estimated as 1 kohm with a MIM decoupler of about 2 pF.
vcommon common 0 {vdd/2}
rcommon common vcm 1k
xdecouple vcm vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* The input is +0.25 V for the first conversion and -0.25 V for the second.
vinputp inputp 0 pwl(0 0.725 880n 0.725 890n 0.475)
vinputn inputn 0 pwl(0 0.475 880n 0.475 890n 0.725)
rinputp inputp vinp 200
rinputn inputn vinn 200

* trk and rst
vtrack track 0 pwl(0 {vdd} 125n {vdd} 126n 0 906.25n 0 907.25n {vdd} 1125n {vdd} 1126n 0)
rtrack track trk 100
vreset reset 0 pwl(0 {vdd} 93.75n {vdd} 94.75n 0 906.25n 0 907.25n {vdd} 1093.75n {vdd} 1094.75n 0)
rreset reset rst 100

* Every bit rises at its own step and falls at cycle 14. The first conversion follows the
* decisions for +0.25 V and the second conversion mirrors them, so each weight is moved
* once by up and once by dn.
vup10 sup10 0 pulse(0 {vdd} {3*period} 1n 1n {11*period-1n} 10u)
vdn9 sdn9 0 pulse(0 {vdd} {4*period} 1n 1n {10*period-1n} 10u)
vup8 sup8 0 pulse(0 {vdd} {5*period} 1n 1n {9*period-1n} 10u)
vdn7 sdn7 0 pulse(0 {vdd} {6*period} 1n 1n {8*period-1n} 10u)
vup6 sup6 0 pulse(0 {vdd} {7*period} 1n 1n {7*period-1n} 10u)
vup5 sup5 0 pulse(0 {vdd} {8*period} 1n 1n {6*period-1n} 10u)
vdn4 sdn4 0 pulse(0 {vdd} {9*period} 1n 1n {5*period-1n} 10u)
vup3 sup3 0 pulse(0 {vdd} {10*period} 1n 1n {4*period-1n} 10u)
vdn2 sdn2 0 pulse(0 {vdd} {11*period} 1n 1n {3*period-1n} 10u)
vup1 sup1 0 pulse(0 {vdd} {12*period} 1n 1n {2*period-1n} 10u)
vup0 sup0 0 pulse(0 {vdd} {13*period} 1n 1n {period-1n} 10u)
vdn10 sdn10 0 pulse(0 {vdd} {restart+3*period} 1n 1n {11*period-1n} 10u)
vup9 sup9 0 pulse(0 {vdd} {restart+4*period} 1n 1n {10*period-1n} 10u)
vdn8 sdn8 0 pulse(0 {vdd} {restart+5*period} 1n 1n {9*period-1n} 10u)
vup7 sup7 0 pulse(0 {vdd} {restart+6*period} 1n 1n {8*period-1n} 10u)
vdn6 sdn6 0 pulse(0 {vdd} {restart+7*period} 1n 1n {7*period-1n} 10u)
vdn5 sdn5 0 pulse(0 {vdd} {restart+8*period} 1n 1n {6*period-1n} 10u)
vup4 sup4 0 pulse(0 {vdd} {restart+9*period} 1n 1n {5*period-1n} 10u)
vdn3 sdn3 0 pulse(0 {vdd} {restart+10*period} 1n 1n {4*period-1n} 10u)
vup2 sup2 0 pulse(0 {vdd} {restart+11*period} 1n 1n {3*period-1n} 10u)
vdn1 sdn1 0 pulse(0 {vdd} {restart+12*period} 1n 1n {2*period-1n} 10u)
vdn0 sdn0 0 pulse(0 {vdd} {restart+13*period} 1n 1n {period-1n} 10u)
rup10 sup10 up10 100
rup9 sup9 up9 100
rup8 sup8 up8 100
rup7 sup7 up7 100
rup6 sup6 up6 100
rup5 sup5 up5 100
rup4 sup4 up4 100
rup3 sup3 up3 100
rup2 sup2 up2 100
rup1 sup1 up1 100
rup0 sup0 up0 100
rdn10 sdn10 dn10 100
rdn9 sdn9 dn9 100
rdn8 sdn8 dn8 100
rdn7 sdn7 dn7 100
rdn6 sdn6 dn6 100
rdn5 sdn5 dn5 100
rdn4 sdn4 dn4 100
rdn3 sdn3 dn3 100
rdn2 sdn2 dn2 100
rdn1 sdn1 dn1 100
rdn0 sdn0 dn0 100

* ladder and sampler
xdac vdd vss vref vcm trk rst up10 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 topp topn fib_dac
xsampler vdd vss vinp vinn trk bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 sampler

* The 1 weight is a residue step of about 2 mV, so reltol is tightened, and the steps may then
* grow to 5 ns. Runs at 1e-5 with 0.5 ns steps gave the same weights within 0.001 at every corner,
* where the default reltol was up to 0.01 off.
.option reltol=1e-4

.control
set num_threads=1
save topp topn inputp inputn reference
tran 0.5n 1850n 0 5n
linearize topp topn inputp inputn reference
let residue = v(topp) - v(topn)
let input = v(inputp) - v(inputn)
let step = 0.5n
let period = 62.5n
let restart = 1u
let unit = v(reference)[0]/256

* samples 30 ns after trk falls and after every move
let first = vector(12)
let second = vector(12)
let k = 0
while k < 12
  let index = floor(((k+2)*period + 30n)/step + 0.5)
  let first[k] = residue[index]
  let input_first = input[index]
  let index = floor((restart + (k+2)*period + 30n)/step + 0.5)
  let second[k] = residue[index]
  let input_second = input[index]
  let k = k + 1
end

* The summing nodes invert, so the gain is the negative ratio.
let gain = -(first[0] - second[0])/(input_first - input_second)

* up moves of the first conversion, the others are dn
compose up values 1 0 1 0 1 1 0 1 0 1 1
let sign = 2*up - 1
compose fibonacci values 144 89 55 34 21 13 8 5 3 2 1
let weight = vector(11)
let k = 0
while k < 11
  let move_first = sign[k]*(first[k+1] - first[k])
  let move_second = -sign[k]*(second[k+1] - second[k])
  let weight[k] = (move_first + move_second)/(2*gain*unit)
  let k = k + 1
end
let error = abs(weight - fibonacci)/2

let weight_144 = weight[0]
let weight_89 = weight[1]
let weight_55 = weight[2]
let weight_34 = weight[3]
let weight_21 = weight[4]
let weight_13 = weight[5]
let weight_8 = weight[6]
let weight_5 = weight[7]
let weight_3 = weight[8]
let weight_2 = weight[9]
let weight_1 = weight[10]
let weight_error_lsb = vecmax(error)
let worst_sum_lsb = mean(error)*length(error)
print weight_144 weight_89 weight_55 weight_34 weight_21 weight_13
print weight_8 weight_5 weight_3 weight_2 weight_1
print gain weight_error_lsb worst_sum_lsb
rusage time
.endc

