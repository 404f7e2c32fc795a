* Brolift logic in Icarus between the converter's decision nets and its control nets

* ANALOG TO LOGIC
* One threshold at half the supply leaves no unknown band, because an x on the
* clock would count as an extra rising edge in the logic.
* The deck sets cosim_delay. With 20 ns every input reaches the logic 20 ns after its
* crossing, clock and decisions alike, so their order is kept and the logic runs while the
* analog circuit is quiet. Icarus cannot step back, and near an edge ngspice with
* xtrtol = 7 rejects steps after the logic has run.
.model cosim_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={cosim_delay} fall_delay={cosim_delay})
asense [phi1 rst_n pd
+ d1_5 d1_4 d1_3 d1_2 d1_1 d1_0
+ d2_1 d2_0 d3_1 d3_0 d4_1 d4_0 d5_1 d5_0 d6_1 d6_0 d7_1 d7_0
+ df2 df1 df0]
+ [logic_clk logic_rst_n logic_pd
+ logic_d1_5 logic_d1_4 logic_d1_3 logic_d1_2 logic_d1_1 logic_d1_0
+ logic_d2_1 logic_d2_0 logic_d3_1 logic_d3_0 logic_d4_1 logic_d4_0
+ logic_d5_1 logic_d5_0 logic_d6_1 logic_d6_0 logic_d7_1 logic_d7_0
+ logic_df2 logic_df1 logic_df0] cosim_sense

* LOGIC
* Node order is the bit order of the wrapper's two vectors, most significant first.
.model cosim_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/brolift_cosim.vvp"] delay=100p)
alogic [logic_clk logic_rst_n logic_pd
+ logic_d1_5 logic_d1_4 logic_d1_3 logic_d1_2 logic_d1_1 logic_d1_0
+ logic_d2_1 logic_d2_0 logic_d3_1 logic_d3_0 logic_d4_1 logic_d4_0
+ logic_d5_1 logic_d5_0 logic_d6_1 logic_d6_0 logic_d7_1 logic_d7_0
+ logic_df2 logic_df1 logic_df0]
+ [logic_cal logic_cal_step logic_cal_down
+ logic_cal_level6 logic_cal_level5 logic_cal_level4 logic_cal_level3
+ logic_cal_level2 logic_cal_level1 logic_cal_level0
+ logic_cal_d1_5 logic_cal_d1_4 logic_cal_d1_3 logic_cal_d1_2 logic_cal_d1_1 logic_cal_d1_0
+ logic_preset
+ logic_dout11 logic_dout10 logic_dout9 logic_dout8 logic_dout7 logic_dout6
+ logic_dout5 logic_dout4 logic_dout3 logic_dout2 logic_dout1 logic_dout0
+ logic_valid logic_ovr] cosim_logic

* LOGIC TO ANALOG
* The word stays in the logic, which logs it. Its edges on analog nets made ngspice reject steps.
.model cosim_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)
adrive [logic_cal logic_cal_step logic_cal_down
+ logic_cal_level6 logic_cal_level5 logic_cal_level4 logic_cal_level3
+ logic_cal_level2 logic_cal_level1 logic_cal_level0
+ logic_cal_d1_5 logic_cal_d1_4 logic_cal_d1_3 logic_cal_d1_2 logic_cal_d1_1 logic_cal_d1_0
+ logic_preset]
+ [cal cal_step cal_down
+ cal_level6 cal_level5 cal_level4 cal_level3 cal_level2 cal_level1 cal_level0
+ cal_d1_5 cal_d1_4 cal_d1_3 cal_d1_2 cal_d1_1 cal_d1_0
+ preset] cosim_drive
