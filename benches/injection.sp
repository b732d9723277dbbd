summing-node switches: opening charge into each side

* each switch sits between two ideal sources at vcm and is opened by a plate driver, as in the
* biquad; the charge into either source over the opening is what a virtual ground would keep

vdd vdd 0 {vdd}
vctl ctl 0 pulse(0 {vdd} 200n 1n 1n 1u 4u)

xdrive0 ctl en0 en_b0 late0 late_b0 vdd 0 plate_driver
va0 a0 0 {vcm}
vb0 b0 0 {vcm}
xtgate_sum1 a0 b0 en0 en_b0 vdd 0 0 tgate_sum1

xdrive1 ctl en1 en_b1 late1 late_b1 vdd 0 plate_driver
va1 a1 0 {vcm}
vb1 b1 0 {vcm}
xtgate_sum2 a1 b1 en1 en_b1 vdd 0 0 tgate_sum2

xdrive2 ctl en2 en_b2 late2 late_b2 vdd 0 plate_driver
va2 a2 0 {vcm}
vb2 b2 0 {vcm}
xtgate_sum3 a2 b2 en2 en_b2 vdd 0 0 tgate_sum3

xdrive3 ctl en3 en_b3 late3 late_b3 vdd 0 plate_driver
va3 a3 0 {vcm}
vb3 b3 0 {vcm}
xtgate_sum a3 b3 en3 en_b3 vdd 0 0 tgate_sum

xdrive4 ctl en4 en_b4 late4 late_b4 vdd 0 plate_driver
va4 a4 0 {vcm}
vb4 b4 0 {vcm}
xtgate_reset a4 b4 en4 en_b4 vdd 0 0 tgate_reset

xdrive5 ctl en5 en_b5 late5 late_b5 vdd 0 plate_driver
va5 a5 0 {vcm}
vb5 b5 0 {vcm}
xtgate_small a5 b5 en5 en_b5 vdd 0 0 tgate_small

xdrive6 ctl en6 en_b6 late6 late_b6 vdd 0 plate_driver
va6 a6 0 {vcm}
vb6 b6 0 {vcm}
xtgate_ci4 a6 b6 en6 en_b6 vdd 0 tgate_ci4

.control
tran 20p 1.8u
meas tran qa0 integ i(va0) from=1.15u to=1.75u
meas tran qb0 integ i(vb0) from=1.15u to=1.75u
let tgate_sum1_a_af = qa0*1e18
let tgate_sum1_b_af = qb0*1e18
print tgate_sum1_a_af tgate_sum1_b_af
meas tran qa1 integ i(va1) from=1.15u to=1.75u
meas tran qb1 integ i(vb1) from=1.15u to=1.75u
let tgate_sum2_a_af = qa1*1e18
let tgate_sum2_b_af = qb1*1e18
print tgate_sum2_a_af tgate_sum2_b_af
meas tran qa2 integ i(va2) from=1.15u to=1.75u
meas tran qb2 integ i(vb2) from=1.15u to=1.75u
let tgate_sum3_a_af = qa2*1e18
let tgate_sum3_b_af = qb2*1e18
print tgate_sum3_a_af tgate_sum3_b_af
meas tran qa3 integ i(va3) from=1.15u to=1.75u
meas tran qb3 integ i(vb3) from=1.15u to=1.75u
let tgate_sum_a_af = qa3*1e18
let tgate_sum_b_af = qb3*1e18
print tgate_sum_a_af tgate_sum_b_af
meas tran qa4 integ i(va4) from=1.15u to=1.75u
meas tran qb4 integ i(vb4) from=1.15u to=1.75u
let tgate_reset_a_af = qa4*1e18
let tgate_reset_b_af = qb4*1e18
print tgate_reset_a_af tgate_reset_b_af
meas tran qa5 integ i(va5) from=1.15u to=1.75u
meas tran qb5 integ i(vb5) from=1.15u to=1.75u
let tgate_small_a_af = qa5*1e18
let tgate_small_b_af = qb5*1e18
print tgate_small_a_af tgate_small_b_af
meas tran qa6 integ i(va6) from=1.15u to=1.75u
meas tran qb6 integ i(vb6) from=1.15u to=1.75u
let tgate_ci4_a_af = qa6*1e18
let tgate_ci4_b_af = qb6*1e18
print tgate_ci4_a_af tgate_ci4_b_af
.endc
.end
