off-switch leakage into the summing nodes of E1, E2 and E3

* each group holds every off switch of E1's summing node, with the node at vcm through a 0 V source
* and every far side at one level; the per-switch sources split the group at vcm
.options abstol=1e-15 reltol=1e-6

vdd vdd 0 {vdd}
vcm vc 0 {vcm}

* far sides at vcm
vfar_mid far_mid 0 {vcm}
vsum_mid sum_mid vc 0
xcd1_1_mid far_mid node_cd1_1 0 vdd vdd 0 0 tgate_sum1
vcd1_1 node_cd1_1 sum_mid 0
xcd1_2_mid far_mid node_cd1_2 0 vdd vdd 0 0 tgate_sum2
vcd1_2 node_cd1_2 sum_mid 0
xcd1_3_mid far_mid node_cd1_3 0 vdd vdd 0 0 tgate_sum3
vcd1_3 node_cd1_3 sum_mid 0
xcd1_4_mid far_mid node_cd1_4 0 vdd vdd 0 0 tgate_sum
vcd1_4 node_cd1_4 sum_mid 0
xcin_mid far_mid node_cin 0 vdd vdd 0 0 tgate_small
vcin node_cin sum_mid 0
xci4_1_mid far_mid node_ci4_1 0 vdd vdd 0 tgate_ci4
vci4_1 node_ci4_1 sum_mid 0
xci4_2_mid far_mid node_ci4_2 0 vdd vdd 0 tgate_ci4
vci4_2 node_ci4_2 sum_mid 0
xci4_3_mid far_mid node_ci4_3 0 vdd vdd 0 tgate_ci4
vci4_3 node_ci4_3 sum_mid 0
xci4_4_mid far_mid node_ci4_4 0 vdd vdd 0 tgate_ci4
vci4_4 node_ci4_4 sum_mid 0
xci4_replica_mid node_ci4_replica vdd 0 0 ci4_replica
vci4_replica node_ci4_replica sum_mid 0
xc1_mid far_mid node_c1 0 vdd vdd 0 0 tgate_c1_reset
vc1 node_c1 sum_mid 0

* far sides at vcm+0.1
vfar_high far_high 0 {vcm+0.1}
vsum_high sum_high vc 0
xcd1_1_high far_high sum_high 0 vdd vdd 0 0 tgate_sum1
xcd1_2_high far_high sum_high 0 vdd vdd 0 0 tgate_sum2
xcd1_3_high far_high sum_high 0 vdd vdd 0 0 tgate_sum3
xcd1_4_high far_high sum_high 0 vdd vdd 0 0 tgate_sum
xcin_high far_high sum_high 0 vdd vdd 0 0 tgate_small
xci4_1_high far_high sum_high 0 vdd vdd 0 tgate_ci4
xci4_2_high far_high sum_high 0 vdd vdd 0 tgate_ci4
xci4_3_high far_high sum_high 0 vdd vdd 0 tgate_ci4
xci4_4_high far_high sum_high 0 vdd vdd 0 tgate_ci4
xci4_replica_high sum_high vdd 0 0 ci4_replica
xc1_high far_high sum_high 0 vdd vdd 0 0 tgate_c1_reset

* far sides at vcm-0.1
vfar_low far_low 0 {vcm-0.1}
vsum_low sum_low vc 0
xcd1_1_low far_low sum_low 0 vdd vdd 0 0 tgate_sum1
xcd1_2_low far_low sum_low 0 vdd vdd 0 0 tgate_sum2
xcd1_3_low far_low sum_low 0 vdd vdd 0 0 tgate_sum3
xcd1_4_low far_low sum_low 0 vdd vdd 0 0 tgate_sum
xcin_low far_low sum_low 0 vdd vdd 0 0 tgate_small
xci4_1_low far_low sum_low 0 vdd vdd 0 tgate_ci4
xci4_2_low far_low sum_low 0 vdd vdd 0 tgate_ci4
xci4_3_low far_low sum_low 0 vdd vdd 0 tgate_ci4
xci4_4_low far_low sum_low 0 vdd vdd 0 tgate_ci4
xci4_replica_low sum_low vdd 0 0 ci4_replica
xc1_low far_low sum_low 0 vdd vdd 0 0 tgate_c1_reset

* E2's and E3's summing nodes at vcm, every far side at vcm (the feedback resets' far side is the
* OTA output, which sits near vcm at rest)
ve2_sum e2_node vc 0
xcd2_1 far_mid e2_node 0 vdd vdd 0 0 tgate_sum
xcd2_2 far_mid e2_node 0 vdd vdd 0 0 tgate_sum
xcd2_3 far_mid e2_node 0 vdd vdd 0 0 tgate_sum
xcd2_4 far_mid e2_node 0 vdd vdd 0 0 tgate_sum
xc2_reset far_mid e2_node 0 vdd vdd 0 0 tgate_reset
ve3_sum e3_node vc 0
xc3a far_mid e3_node 0 vdd vdd 0 0 tgate_small
xc3b_reset far_mid e3_node 0 vdd vdd 0 0 tgate_reset

.control
op
let i_sum_mid_pa = i(vsum_mid)*1e12
let i_sum_high_pa = i(vsum_high)*1e12
let i_sum_low_pa = i(vsum_low)*1e12
let i_cd1_1_pa = i(vcd1_1)*1e12
let i_cd1_2_pa = i(vcd1_2)*1e12
let i_cd1_3_pa = i(vcd1_3)*1e12
let i_cd1_4_pa = i(vcd1_4)*1e12
let i_cin_pa = i(vcin)*1e12
let i_ci4_pa = (i(vci4_1)+i(vci4_2)+i(vci4_3)+i(vci4_4)+i(vci4_replica))*1e12
let i_c1_pa = i(vc1)*1e12
let i_e2_sum_pa = i(ve2_sum)*1e12
let i_e3_sum_pa = i(ve3_sum)*1e12
print i_sum_mid_pa i_sum_high_pa i_sum_low_pa
print i_cd1_1_pa i_cd1_2_pa i_cd1_3_pa i_cd1_4_pa i_cin_pa i_ci4_pa i_c1_pa
print i_e2_sum_pa i_e3_sum_pa
.endc
.end
