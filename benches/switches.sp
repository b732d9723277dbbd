switch on-resistance and summing-node charge injection

.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0

* on-resistance, 1 mV across each gate
vmid mid 0 {vcm}
vsig sig mid 0
vt1 sig t1 1m
xsum t1 sig on off vdd 0 0 tgate_sum
vt2 sig t2 1m
xbus t2 sig on off vdd 0 tgate_bus
vt3 sig t3 1m
xreset t3 sig on off vdd 0 0 tgate_reset
vt4 sig t4 1m
xinput t4 sig on off vdd 0 tgate_input

* injection into an ideal virtual ground from a switch opened by reset_driver
vclk clk 0 pulse(0 {vdd} 200n 200p 200p 200n 1u)
xclk ctl clk vdd 0 sg13g2_inv_1
xdrv ctl en en_b vdd 0 reset_driver
vvg vg 0 {vcm}
vbus busp 0 {vcm}
xsw plate vg en en_b vdd 0 0 tgate_sum
xcap plate busp cap_unit

* opened by plate_driver with four switches on its outputs
xpd ctl psum psum_b pbus pbus_b vdd 0 plate_driver
vvg2 vg2 0 {vcm}
xsw2 plate2 vg2 psum psum_b vdd 0 0 tgate_sum
xcap2 plate2 busp cap_unit
xld1 vg2 vg2 psum psum_b vdd 0 0 tgate_sum
xld2 vg2 vg2 psum psum_b vdd 0 0 tgate_sum
xld3 vg2 vg2 psum psum_b vdd 0 0 tgate_sum

.control
dc vsig -0.4 0.4 5m
let ron_sum_ohm = vecmax(1m/abs(i(vt1)))
let ron_bus_ohm = vecmax(1m/abs(i(vt2)))
let ron_reset_ohm = vecmax(1m/abs(i(vt3)))
let ron_input_ohm = vecmax(1m/abs(i(vt4)))
print ron_sum_ohm ron_bus_ohm ron_reset_ohm ron_input_ohm

tran 10p 800n
meas tran q_open integ i(vvg) from=150n to=350n
meas tran q_close integ i(vvg) from=350n to=600n
meas tran q_open2 integ i(vvg2) from=150n to=350n
meas tran q_close2 integ i(vvg2) from=350n to=600n
let q_inj_fc = q_open*1e15
let q_close_fc = q_close*1e15
let q_inj_plate_fc = q_open2*1e15
let q_cycle_plate_fc = (q_open2+q_close2)*1e15
print q_inj_fc q_close_fc q_inj_plate_fc q_cycle_plate_fc
.endc
.end
