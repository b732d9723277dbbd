* E1 slice: the integrator E1 with C1, the input branch CIN, the local array CD1 and CI4_1 to CI4_4

.subckt e1_slice vdd vss vcm vin ibias amp_out out summing e4_out vss_replica
+ c1_rst c1_rst_b cin_sum cin_sum_b cin_vcm cin_vcm_b cin_vin cin_vin_b
+ ci4_1 ci4_1_b ci4_2 ci4_2_b ci4_3 ci4_3_b ci4_4 ci4_4_b
+ sum1 sum1_b bus1 bus1_b sum2 sum2_b bus2 bus2_b sum3 sum3_b bus3 bus3_b sum4 sum4_b bus4 bus4_b

* amp_out and out are joined at the level above; the loop bench breaks E1's loop between them
xamp vdd vss vcm summing amp_out ibias ota_e1
* the leakage replicas beside the summing-node switches sink into vss_replica, which joins vss above
* the slice, because on vss the extraction lumps every substrate tap of the slice into one replica's
* junction, whose well is on the summing node
* C1 is drawn small by the reset switch's strips across it, so that it carries the same parasitic
* fraction as CIN, CD1_i and CI4_i
xc1 summing out cap_c1
xc1_reset out summing c1_rst c1_rst_b vdd vss vss_replica tgate_c1_reset

* input branch, summing plate auto-zeroed on E1's own summing node in T
xcin cin_top cin_bottom cap_unit
xcin_sum cin_top summing cin_sum cin_sum_b vdd vss vss_replica tgate_small
xcin_vcm cin_bottom vcm cin_vcm cin_vcm_b vdd vss tgate_input
xcin_vin cin_bottom vin cin_vin cin_vin_b vdd vss tgate_input

* second difference from E4, one capacitor a section; each summing plate is auto-zeroed on E1's
* summing node in T and floats until its own phase, so that E1's offset cancels in its charge
xci4_1 ci4_top1 e4_out cap_ci4
xci4_2 ci4_top2 e4_out cap_ci4
xci4_3 ci4_top3 e4_out cap_ci4
xci4_4 ci4_top4 e4_out cap_ci4
xci4_sum1 ci4_top1 summing ci4_1 ci4_1_b vdd vss tgate_ci4
xci4_sum2 ci4_top2 summing ci4_2 ci4_2_b vdd vss tgate_ci4
xci4_sum3 ci4_top3 summing ci4_3 ci4_3_b vdd vss tgate_ci4
xci4_sum4 ci4_top4 summing ci4_4 ci4_4_b vdd vss tgate_ci4
* the four switches' leakage replica, too narrow to draw in each
xci4_replica summing vdd vss vss_replica ci4_replica

* first difference, local
xcd1 top1 top2 top3 top4 bottom1 bottom2 bottom3 bottom4 cd1_array
xcd1_sum1 top1 summing sum1 sum1_b vdd vss vss_replica tgate_sum1
xcd1_sum2 top2 summing sum2 sum2_b vdd vss vss_replica tgate_sum2
xcd1_sum3 top3 summing sum3 sum3_b vdd vss vss_replica tgate_sum3
xcd1_sum4 top4 summing sum4 sum4_b vdd vss vss_replica tgate_sum
xcd1_bus1 bottom1 out bus1 bus1_b vdd vss tgate_bus
xcd1_bus2 bottom2 out bus2 bus2_b vdd vss tgate_bus
xcd1_bus3 bottom3 out bus3 bus3_b vdd vss tgate_bus
xcd1_bus4 bottom4 out bus4 bus4_b vdd vss tgate_bus

.ends e1_slice
