* core: E2 with CD2, E4 with CD4, the inverter E3 with C3a and C3b, the track-and-hold and E5

.subckt core vdd vss vcm ibias_e2 ibias_e3 ibias_e4 ibias_e5 e1_out e4_out vout
+ e2_sum e2_out e3_sum e3_out e4_sum
+ e2_rst e2_rst_b e2_comp e2_comp_b e2_park e2_park_b e4_rst e4_rst_b e3_rst e3_rst_b c3a_sum c3a_sum_b c3a_bus c3a_bus_b hold hold_b
+ sum1 sum1_b bus1 bus1_b sum2 sum2_b bus2 bus2_b sum3 sum3_b bus3 bus3_b sum4 sum4_b bus4 bus4_b

* E2, first difference against CD2's memory
xe2 vdd vss vcm e2_sum e2_out ibias_e2 e2_comp e2_comp_b e2_park e2_park_b ota_e2
xc2 e2_sum e2_out cap_unit
xc2_reset e2_out e2_sum e2_rst e2_rst_b vdd vss vss tgate_reset
xcd2 e2_top1 e2_top2 e2_top3 e2_top4 e2_bottom1 e2_bottom2 e2_bottom3 e2_bottom4 cd2_array
xcd2_sum1 e2_top1 e2_sum sum1 sum1_b vdd vss vss tgate_sum
xcd2_sum2 e2_top2 e2_sum sum2 sum2_b vdd vss vss tgate_sum
xcd2_sum3 e2_top3 e2_sum sum3 sum3_b vdd vss vss tgate_sum
xcd2_sum4 e2_top4 e2_sum sum4 sum4_b vdd vss vss tgate_sum
xcd2_bus1 e2_bottom1 e1_out bus1 bus1_b vdd vss tgate_bus
xcd2_bus2 e2_bottom2 e1_out bus2 bus2_b vdd vss tgate_bus
xcd2_bus3 e2_bottom3 e1_out bus3 bus3_b vdd vss tgate_bus
xcd2_bus4 e2_bottom4 e1_out bus4 bus4_b vdd vss tgate_bus

* E4, second difference against CD4's memory
xe4 vdd vss vcm e4_sum e4_out ibias_e4 ota_e4
xc4 e4_sum e4_out cap_e4_unit
xc4_reset e4_out e4_sum e4_rst e4_rst_b vdd vss vss tgate_small
xcd4 e4_top1 e4_top2 e4_top3 e4_top4 e4_bottom1 e4_bottom2 e4_bottom3 e4_bottom4 cd4_array
xcd4_sum1 e4_top1 e4_sum sum1 sum1_b vdd vss vss tgate_small
xcd4_sum2 e4_top2 e4_sum sum2 sum2_b vdd vss vss tgate_small
xcd4_sum3 e4_top3 e4_sum sum3 sum3_b vdd vss vss tgate_small
xcd4_sum4 e4_top4 e4_sum sum4 sum4_b vdd vss vss tgate_small
xcd4_bus1 e4_bottom1 e2_out bus1 bus1_b vdd vss tgate_bus
xcd4_bus2 e4_bottom2 e2_out bus2 bus2_b vdd vss tgate_bus
xcd4_bus3 e4_bottom3 e2_out bus3 bus3_b vdd vss tgate_bus
xcd4_bus4 e4_bottom4 e2_out bus4 bus4_b vdd vss tgate_bus

* E3, inverter that samples E1's zero in T and follows E1 in T4
xe3 vdd vss vcm e3_sum e3_out ibias_e3 ota_e3
xc3b e3_sum e3_out cap_unit
xc3b_reset e3_out e3_sum e3_rst e3_rst_b vdd vss vss tgate_reset
xc3a c3a_top c3a_bottom cap_unit
xc3a_sum c3a_top e3_sum c3a_sum c3a_sum_b vdd vss vss tgate_small
xc3a_bus c3a_bottom e1_out c3a_bus c3a_bus_b vdd vss tgate_bus

* output
xth e3_out held hold hold_b vdd vss th
xe5 vdd vss held vout vout ibias_e5 ota_e5

* estimated wire loads
xwire_e2_sum e2_sum vss cparasitic c=20f
xwire_e2_out e2_out vss cparasitic c=30f
xwire_e4_sum e4_sum vss cparasitic c=20f
xwire_e4_out e4_out vss cparasitic c=30f
xwire_e3_sum e3_sum vss cparasitic c=10f
xwire_e3_out e3_out vss cparasitic c=10f
xwire_held held vss cparasitic c=5f
xwire_vout vout vss cparasitic c=20f
.ends core
