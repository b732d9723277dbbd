phase driver delays with switch-gate loads

.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vcm vc 0 {vcm}
vmid mid 0 {vdd/2}
vclk clk 0 pulse({vdd} 0 20n 200p 200p 40n 100n)
xclk in clk vdd 0 sg13g2_inv_1

xrd in en en_b vdd 0 reset_driver
xr1 vc vc en en_b vdd 0 0 tgate_reset
xr2 vc vc en en_b vdd 0 0 tgate_reset
xr3 vc vc en en_b vdd 0 0 tgate_reset
xr4 vc vc en en_b vdd 0 0 tgate_reset

xpd in sum sum_b bus bus_b vdd 0 plate_driver
xs1 vc vc sum sum_b vdd 0 0 tgate_sum
xs2 vc vc sum sum_b vdd 0 0 tgate_sum
xs3 vc vc sum sum_b vdd 0 0 tgate_sum
xs4 vc vc sum sum_b vdd 0 0 tgate_sum
xb1 vc vc bus bus_b vdd 0 tgate_bus
xb2 vc vc bus bus_b vdd 0 tgate_bus
xb3 vc vc bus bus_b vdd 0 tgate_bus
xb4 vc vc bus bus_b vdd 0 tgate_bus

* e2's extra compensation: its own switch pair and the park pair
xcd in on on_b park park_b vdd 0 comp_driver
xon_n vc on vc 0 sg13_lv_nmos w=4u l=0.13u
xon_p vc on_b vc vdd sg13_lv_pmos w=4u l=0.13u
xpark_n vc park vc 0 sg13_lv_nmos w=1u l=0.13u
xpark_p vc park_b vc vdd sg13_lv_pmos w=1u l=0.13u

.control
tran 5p 100n

meas tran t_fall when v(in)=v(mid) fall=1
meas tran t_rise when v(in)=v(mid) rise=1
meas tran en_off when v(en)=v(mid) fall=1
meas tran enb_off when v(en_b)=v(mid) rise=1
meas tran sum_off when v(sum)=v(mid) fall=1
meas tran sumb_off when v(sum_b)=v(mid) rise=1
meas tran bus_off when v(bus)=v(mid) fall=1
meas tran busb_off when v(bus_b)=v(mid) rise=1
meas tran en_on when v(en)=v(mid) rise=1
meas tran enb_on when v(en_b)=v(mid) fall=1
meas tran sum_on when v(sum)=v(mid) rise=1
meas tran sumb_on when v(sum_b)=v(mid) fall=1
meas tran bus_on when v(bus)=v(mid) rise=1
meas tran busb_on when v(bus_b)=v(mid) fall=1
meas tran on_off when v(on)=v(mid) fall=1
meas tran onb_off when v(on_b)=v(mid) rise=1
meas tran on_on when v(on)=v(mid) rise=1
meas tran onb_on when v(on_b)=v(mid) fall=1
meas tran park_off when v(park)=v(mid) fall=1
meas tran parkb_off when v(park_b)=v(mid) rise=1
meas tran park_on when v(park)=v(mid) rise=1
meas tran parkb_on when v(park_b)=v(mid) fall=1

* a gate counts as open or closed once both of its controls have crossed mid-rail
let t_reset_open_ns = (max(en_off, enb_off) - t_fall)*1e9
let t_sum_open_ns = (max(sum_off, sumb_off) - t_fall)*1e9
let t_bus_open_ns = (max(bus_off, busb_off) - t_fall)*1e9
let t_reset_close_ns = (max(en_on, enb_on) - t_rise)*1e9
let t_sum_close_ns = (max(sum_on, sumb_on) - t_rise)*1e9
let t_bus_close_ns = (max(bus_on, busb_on) - t_rise)*1e9
let t_skew_sum_ns = abs(sum_off - sumb_off)*1e9
print t_reset_open_ns t_sum_open_ns t_bus_open_ns
print t_reset_close_ns t_sum_close_ns t_bus_close_ns t_skew_sum_ns

* e2's compensation must leave o1 after the summing plates open, and never overlap the park switch
let t_comp_open_ns = (max(on_off, onb_off) - t_fall)*1e9
let t_park_close_ns = (min(park_on, parkb_on) - t_fall)*1e9
let t_park_open_ns = (max(park_off, parkb_off) - t_rise)*1e9
let t_comp_close_ns = (min(on_on, onb_on) - t_rise)*1e9
print t_comp_open_ns t_park_close_ns t_park_open_ns t_comp_close_ns
.endc
.end
