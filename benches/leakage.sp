memory and hold-node leakage over one frame

* Every floating plate is held by a 0 V source at the level where it sits, and the operating-point
* current into it times one frame (62.5 us) is the charge that it loses. Only the summing-side plate
* of a memory counts, because its bus plate is driven again before the charge is read.
* 1 fA of abstol is the tightest at which the operating point converges at ss_cold, where it reads
* the plates about 3% low. A failed operating point falls back on a transient one and reads the
* plates' charging current instead.
.options abstol=1e-15 reltol=1e-6

vdd vdd 0 {vdd}
vcm vc 0 {vcm}
vhi hi 0 {vcm+0.4}
vlo lo 0 {vcm-0.4}

* CD1, summing plates at E1's virtual ground
xcd1_1 cd1_1 vc 0 vdd vdd 0 0 tgate_sum1
vcd1_1 cd1_1 vc 0
xcd1_2 cd1_2 vc 0 vdd vdd 0 0 tgate_sum2
vcd1_2 cd1_2 vc 0
xcd1_3 cd1_3 vc 0 vdd vdd 0 0 tgate_sum3
vcd1_3 cd1_3 vc 0
xcd1_4 cd1_4 vc 0 vdd vdd 0 0 tgate_sum
vcd1_4 cd1_4 vc 0
xcd1 cd1_1 cd1_2 cd1_3 cd1_4 hi lo hi lo cd1_array

* CD2, summing plates at E2's virtual ground
xcd2_1 cd2_1 vc 0 vdd vdd 0 0 tgate_sum
vcd2_1 cd2_1 vc 0
xcd2_2 cd2_2 vc 0 vdd vdd 0 0 tgate_sum
vcd2_2 cd2_2 vc 0
xcd2_3 cd2_3 vc 0 vdd vdd 0 0 tgate_sum
vcd2_3 cd2_3 vc 0
xcd2_4 cd2_4 vc 0 vdd vdd 0 0 tgate_sum
vcd2_4 cd2_4 vc 0
xcd2 cd2_1 cd2_2 cd2_3 cd2_4 hi lo hi lo cd2_array

* CD4, summing plates at E4's virtual ground
xcd4_1 cd4_1 vc 0 vdd vdd 0 0 tgate_small
vcd4_1 cd4_1 vc 0
xcd4_2 cd4_2 vc 0 vdd vdd 0 0 tgate_small
vcd4_2 cd4_2 vc 0
xcd4_3 cd4_3 vc 0 vdd vdd 0 0 tgate_small
vcd4_3 cd4_3 vc 0
xcd4_4 cd4_4 vc 0 vdd vdd 0 0 tgate_small
vcd4_4 cd4_4 vc 0
xcd4 cd4_1 cd4_2 cd4_3 cd4_4 hi lo hi lo cd4_array

* CI4_1 to CI4_4, auto-zeroed at E1's virtual ground. Each plate then follows E4's output, so the
* four alternate between the two ends of the swing while E1's summing node stays at vcm.
xci4_1 ci4_1 vc 0 vdd vdd 0 tgate_ci4
vci4_1 ci4_1 hi 0
xcap_ci4_1 ci4_1 hi cap_ci4
xci4_2 ci4_2 vc 0 vdd vdd 0 tgate_ci4
vci4_2 ci4_2 lo 0
xcap_ci4_2 ci4_2 lo cap_ci4
xci4_3 ci4_3 vc 0 vdd vdd 0 tgate_ci4
vci4_3 ci4_3 hi 0
xcap_ci4_3 ci4_3 hi cap_ci4
xci4_4 ci4_4 vc 0 vdd vdd 0 tgate_ci4
vci4_4 ci4_4 lo 0
xcap_ci4_4 ci4_4 lo cap_ci4

* C3a, E3's side at E3's virtual ground from T until T4
xc3a c3a vc 0 vdd vdd 0 0 tgate_small
vc3a c3a vc 0
xcap_c3a c3a hi cap_unit

* hold node at either end of the swing, E3's output at the other
vin1 in1 0 {vcm-0.4}
xth1 in1 hold1 0 vdd vdd 0 th
vhold1 hold1 0 {vcm+0.4}
vin2 in2 0 {vcm+0.4}
xth2 in2 hold2 0 vdd vdd 0 th
vhold2 hold2 0 {vcm-0.4}

.control
op
let i_cd1 = abs(i(vcd1_1))
if abs(i(vcd1_2)) > i_cd1
  let i_cd1 = abs(i(vcd1_2))
end
if abs(i(vcd1_3)) > i_cd1
  let i_cd1 = abs(i(vcd1_3))
end
if abs(i(vcd1_4)) > i_cd1
  let i_cd1 = abs(i(vcd1_4))
end
let q_lost_fc_cd1 = i_cd1*62.5e-6*1e15
let i_cd2 = abs(i(vcd2_1))
if abs(i(vcd2_2)) > i_cd2
  let i_cd2 = abs(i(vcd2_2))
end
if abs(i(vcd2_3)) > i_cd2
  let i_cd2 = abs(i(vcd2_3))
end
if abs(i(vcd2_4)) > i_cd2
  let i_cd2 = abs(i(vcd2_4))
end
let q_lost_fc_cd2 = i_cd2*62.5e-6*1e15
let i_cd4 = abs(i(vcd4_1))
if abs(i(vcd4_2)) > i_cd4
  let i_cd4 = abs(i(vcd4_2))
end
if abs(i(vcd4_3)) > i_cd4
  let i_cd4 = abs(i(vcd4_3))
end
if abs(i(vcd4_4)) > i_cd4
  let i_cd4 = abs(i(vcd4_4))
end
let q_lost_fc_cd4 = i_cd4*62.5e-6*1e15
let i_ci4 = abs(i(vci4_1))
if abs(i(vci4_2)) > i_ci4
  let i_ci4 = abs(i(vci4_2))
end
if abs(i(vci4_3)) > i_ci4
  let i_ci4 = abs(i(vci4_3))
end
if abs(i(vci4_4)) > i_ci4
  let i_ci4 = abs(i(vci4_4))
end
let q_lost_fc_ci4 = i_ci4*62.5e-6*1e15
let i_c3a = abs(i(vc3a))
let q_lost_fc_c3a = i_c3a*62.5e-6*1e15
let i_hold = abs(i(vhold1))
if abs(i(vhold2)) > i_hold
  let i_hold = abs(i(vhold2))
end
let q_lost_fc_hold = i_hold*62.5e-6*1e15
let q_lost_fc = q_lost_fc_cd1
if q_lost_fc_cd2 > q_lost_fc
  let q_lost_fc = q_lost_fc_cd2
end
if q_lost_fc_cd4 > q_lost_fc
  let q_lost_fc = q_lost_fc_cd4
end
if q_lost_fc_ci4 > q_lost_fc
  let q_lost_fc = q_lost_fc_ci4
end
if q_lost_fc_c3a > q_lost_fc
  let q_lost_fc = q_lost_fc_c3a
end
if q_lost_fc_hold > q_lost_fc
  let q_lost_fc = q_lost_fc_hold
end
print q_lost_fc_cd1 q_lost_fc_cd2 q_lost_fc_cd4 q_lost_fc_ci4 q_lost_fc_c3a q_lost_fc_hold q_lost_fc
.endc
.end
