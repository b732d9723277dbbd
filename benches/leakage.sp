memory and hold-node leakage over one frame

* Every floating plate is held by a 0 V source at the value it starts the frame with, and the
* operating-point current into the summing-side plate times 62.5 us is the charge lost. The plates
* move by far less than a millivolt in a frame, so the leakage does not change over it.
.options abstol=1e-16 reltol=1e-6

vdd vdd 0 {vdd}
vcm vc 0 {vcm}
vhi hi 0 {vcm+0.4}
vlo lo 0 {vcm-0.4}

* cd1_array, bus swung to the far side from its plate
xs11 s11 vc 0 vdd vdd 0 tgate_sum
xb11 lo b11 0 vdd vdd 0 tgate_bus
vs11 s11 vc 0
vb11 b11 hi 0
xs12 s12 vc 0 vdd vdd 0 tgate_sum
xb12 hi b12 0 vdd vdd 0 tgate_bus
vs12 s12 vc 0
vb12 b12 lo 0
xs13 s13 vc 0 vdd vdd 0 tgate_sum
xb13 lo b13 0 vdd vdd 0 tgate_bus
vs13 s13 vc 0
vb13 b13 hi 0
xs14 s14 vc 0 vdd vdd 0 tgate_sum
xb14 hi b14 0 vdd vdd 0 tgate_bus
vs14 s14 vc 0
vb14 b14 lo 0
xa1 s11 s12 s13 s14 b11 b12 b13 b14 cd1_array

* cd2_array, bus swung to the far side from its plate
xs21 s21 vc 0 vdd vdd 0 tgate_sum
xb21 lo b21 0 vdd vdd 0 tgate_bus
vs21 s21 vc 0
vb21 b21 hi 0
xs22 s22 vc 0 vdd vdd 0 tgate_sum
xb22 hi b22 0 vdd vdd 0 tgate_bus
vs22 s22 vc 0
vb22 b22 lo 0
xs23 s23 vc 0 vdd vdd 0 tgate_sum
xb23 lo b23 0 vdd vdd 0 tgate_bus
vs23 s23 vc 0
vb23 b23 hi 0
xs24 s24 vc 0 vdd vdd 0 tgate_sum
xb24 hi b24 0 vdd vdd 0 tgate_bus
vs24 s24 vc 0
vb24 b24 lo 0
xa2 s21 s22 s23 s24 b21 b22 b23 b24 cd2_array

* cd4_array, bus swung to the far side from its plate
xs41 s41 vc 0 vdd vdd 0 tgate_small
xb41 lo b41 0 vdd vdd 0 tgate_bus
vs41 s41 vc 0
vb41 b41 hi 0
xs42 s42 vc 0 vdd vdd 0 tgate_small
xb42 hi b42 0 vdd vdd 0 tgate_bus
vs42 s42 vc 0
vb42 b42 lo 0
xs43 s43 vc 0 vdd vdd 0 tgate_small
xb43 lo b43 0 vdd vdd 0 tgate_bus
vs43 s43 vc 0
vb43 b43 hi 0
xs44 s44 vc 0 vdd vdd 0 tgate_small
xb44 hi b44 0 vdd vdd 0 tgate_bus
vs44 s44 vc 0
vb44 b44 lo 0
xa4 s41 s42 s43 s44 b41 b42 b43 b44 cd4_array

* hold node at either end of the swing, input at the other
xth1 lo h1 0 vdd vdd 0 th
vh1 h1 hi 0
xth2 hi h2 0 vdd vdd 0 th
vh2 h2 lo 0

.control
op
let q1 = abs(i(vs11))
if abs(i(vs12)) > q1
  let q1 = abs(i(vs12))
end
if abs(i(vs13)) > q1
  let q1 = abs(i(vs13))
end
if abs(i(vs14)) > q1
  let q1 = abs(i(vs14))
end
let q_lost_fc_cd1 = q1*62.5e-6*1e15
let q2 = abs(i(vs21))
if abs(i(vs22)) > q2
  let q2 = abs(i(vs22))
end
if abs(i(vs23)) > q2
  let q2 = abs(i(vs23))
end
if abs(i(vs24)) > q2
  let q2 = abs(i(vs24))
end
let q_lost_fc_cd2 = q2*62.5e-6*1e15
let q4 = abs(i(vs41))
if abs(i(vs42)) > q4
  let q4 = abs(i(vs42))
end
if abs(i(vs43)) > q4
  let q4 = abs(i(vs43))
end
if abs(i(vs44)) > q4
  let q4 = abs(i(vs44))
end
let q_lost_fc_cd4 = q4*62.5e-6*1e15
let qh = abs(i(vh1))
if abs(i(vh2)) > qh
  let qh = abs(i(vh2))
end
let q_lost_fc_hold = qh*62.5e-6*1e15
print q_lost_fc_cd1 q_lost_fc_cd2 q_lost_fc_cd4 q_lost_fc_hold
.endc
.end
