* vetmux-biquad: the biquad clocked by its sequencer

.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.subckt vetmux_biquad vdd vss vcm vin clk rst_n vout

xbiquad vdd vss vcm vin e1_out e1_out vout
+ e1_sum e2_sum e2_out e3_sum e3_out e4_sum e4_out
+ e2_comp_c hold_c ci4_4_c ci4_3_c ci4_2_c ci4_1_c s4_c s3_c s2_c s1_c c3a_c e3_rst_c e4_rst_c e2_rst_c cin_vin_c cin_vcm_c cin_sum_c c1_rst_c
+ biquad

* sequencer; the first bit of each vector is the most significant
asequencer_in [rst_n clk] [rst_n_logic clk_logic] logic_in
asequencer [rst_n_logic clk_logic]
+ [e2_comp_q hold_q ci4_4_q ci4_3_q ci4_2_q ci4_1_q s4_q s3_q s2_q s1_q c3a_q e3_rst_q e4_rst_q e2_rst_q cin_vin_q cin_vcm_q cin_sum_q c1_rst_q]
+ sequencer_logic
asequencer_out
+ [e2_comp_q hold_q ci4_4_q ci4_3_q ci4_2_q ci4_1_q s4_q s3_q s2_q s1_q c3a_q e3_rst_q e4_rst_q e2_rst_q cin_vin_q cin_vcm_q cin_sum_q c1_rst_q]
+ [e2_comp_c hold_c ci4_4_c ci4_3_c ci4_2_c ci4_1_c s4_c s3_c s2_c s1_c c3a_c e3_rst_c e4_rst_c e2_rst_c cin_vin_c cin_vcm_c cin_sum_c c1_rst_c]
+ logic_out

.ends vetmux_biquad
