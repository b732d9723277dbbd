* the multiplexed biquad with its bias and phase drivers; every switch is driven from a control input
* the summing nodes and inner outputs are brought out for the loop bench's dc paths and are left open above

.subckt biquad vdd vss vcm vin e1_amp_out e1_out vout
+ e1_sum e2_sum e2_out e3_sum e3_out e4_sum e4_out
+ e2_comp_c hold_c ci4_4_c ci4_3_c ci4_2_c ci4_1_c s4_c s3_c s2_c s1_c c3a_c e3_rst_c e4_rst_c e2_rst_c cin_vin_c cin_vcm_c cin_sum_c c1_rst_c

xbias vdd vss ibias_e1 ibias_e2 ibias_e3 ibias_e4 ibias_e5 bias

* the slice's vss_replica joins vss here
xe1 vdd vss vcm vin ibias_e1 e1_amp_out e1_out e1_sum e4_out vss
+ c1_rst c1_rst_b cin_sum cin_sum_b cin_vcm cin_vcm_b cin_vin cin_vin_b
+ ci4_1 ci4_1_b ci4_2 ci4_2_b ci4_3 ci4_3_b ci4_4 ci4_4_b
+ sum1 sum1_b bus1 bus1_b sum2 sum2_b bus2 bus2_b sum3 sum3_b bus3 bus3_b sum4 sum4_b bus4 bus4_b
+ e1_slice

xcore vdd vss vcm ibias_e2 ibias_e3 ibias_e4 ibias_e5 e1_out e4_out vout
+ e2_sum e2_out e3_sum e3_out e4_sum
+ e2_rst e2_rst_b e2_comp e2_comp_b e2_park e2_park_b e4_rst e4_rst_b e3_rst e3_rst_b c3a_sum c3a_sum_b c3a_bus c3a_bus_b hold hold_b
+ sum1 sum1_b bus1 bus1_b sum2 sum2_b bus2 bus2_b sum3 sum3_b bus3 bus3_b sum4 sum4_b bus4 bus4_b
+ core

* vcm decoupling, 20 pF
xvcm_decap1 vcm vss cap_cmim w=58u l=58u
xvcm_decap2 vcm vss cap_cmim w=58u l=58u
xvcm_decap3 vcm vss cap_cmim w=58u l=58u
xvcm_decap4 vcm vss cap_cmim w=58u l=58u

* phase drivers: resets and hold open first, summing-node plates next, then E2's extra compensation, bus plates last
xdrive_c1_rst c1_rst_c c1_rst c1_rst_b vdd vss reset_driver
xdrive_e2_rst e2_rst_c e2_rst e2_rst_b vdd vss reset_driver
xdrive_e4_rst e4_rst_c e4_rst e4_rst_b vdd vss reset_driver
xdrive_e3_rst e3_rst_c e3_rst e3_rst_b vdd vss reset_driver
xdrive_hold hold_c hold hold_b vdd vss reset_driver
xdrive_e2_comp e2_comp_c e2_comp e2_comp_b e2_park e2_park_b vdd vss comp_driver
xdrive_cin_sum cin_sum_c cin_sum cin_sum_b cin_sum_late cin_sum_late_b vdd vss plate_driver
xdrive_ci4_1 ci4_1_c ci4_1 ci4_1_b ci4_1_late ci4_1_late_b vdd vss plate_driver
xdrive_ci4_2 ci4_2_c ci4_2 ci4_2_b ci4_2_late ci4_2_late_b vdd vss plate_driver
xdrive_ci4_3 ci4_3_c ci4_3 ci4_3_b ci4_3_late ci4_3_late_b vdd vss plate_driver
xdrive_ci4_4 ci4_4_c ci4_4 ci4_4_b ci4_4_late ci4_4_late_b vdd vss plate_driver
xdrive_cin_vcm cin_vcm_c cin_vcm_early cin_vcm_early_b cin_vcm cin_vcm_b vdd vss plate_driver
xdrive_cin_vin cin_vin_c cin_vin_early cin_vin_early_b cin_vin cin_vin_b vdd vss plate_driver
xdrive_c3a c3a_c c3a_sum c3a_sum_b c3a_bus c3a_bus_b vdd vss plate_driver
xdrive_s1 s1_c sum1 sum1_b bus1 bus1_b vdd vss plate_driver
xdrive_s2 s2_c sum2 sum2_b bus2 bus2_b vdd vss plate_driver
xdrive_s3 s3_c sum3 sum3_b bus3 bus3_b vdd vss plate_driver
xdrive_s4 s4_c sum4 sum4_b bus4 bus4_b vdd vss plate_driver

* estimated wire loads between the slice and the core
xwire_e1_out e1_out vss cparasitic c=20f
xwire_e4_out e4_out vss cparasitic c=20f
.ends biquad
