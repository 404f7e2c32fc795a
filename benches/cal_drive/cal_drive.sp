Brolift stage 1 driven by the calibration engine
.include cells/brolift_stage1.spice
.include cells/brolift_mdac1.spice
.include cells/brolift_stage15.spice

* SUPPLY AND REFERENCES
Vdd vdda 0 {vdd}
Vrp vrefp_s 0 1.3
Rrp vrefp_s vrefp 25
Vrn vrefn_s 0 0.5
Rrn vrefn_s vrefn 25
Vcm vcm_s 0 0.9
Rcm vcm_s vcm 25
Xref vrefp vrefn vcm 0 brolift_refdecap

* INPUT
* The input switches stay open in calibration, so the pins only sit at VCM.
Vinp inp_s 0 0.9
Vinn inn_s 0 0.9
Rinp inp_s vinp 25
Rinn inn_s vinn 25

* CLOCK, POWER-DOWN, RESET AND START
Vphi1 phi1_s 0 PULSE(0 {vdd} 0 0.5n 0.5n 47.5n 100n)
Vphi2 phi2_s 0 PULSE(0 {vdd} 50n 0.5n 0.5n 47.5n 100n)
Rphi1 phi1_s phi1 50
Rphi2 phi2_s phi2 50
Vpd pd_s 0 0
Rpd pd_s pd 50
Vrst rst_s 0 PWL(0 0 20n 0 20.5n {vdd})
Rrst rst_s rst_n 50
Vstart start_s 0 PWL(0 0 20n 0 20.5n {vdd})
Rstart start_s cal_start 50
Vlow low_s 0 0
Rlow low_s low 50

* CLOCKS, BIAS AND LADDER
Xclk phi1 phi2 pd p1 p1b p1e p1eb p2 p2b p2e p2eb cka ckb vdda 0 brolift_clkgen
Xbias pd ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdda 0 brolift_bias
Xlad vrefp vrefn pd t065 t070 t075 t080 t085 t090 t095 t100 t105 t110 t115 vdda 0 brolift_ladder

* STAGE 1 AND ITS LOAD
Xs1 vinp vinn resp resn vrefp vrefn vcm t065 t075 t085 t095 t105 t115
+ p1 p1b p1e p1eb p2 cka pd preset ib1 cal cal_step cal_down
+ cal_level6 cal_level5 cal_level4 cal_level3 cal_level2 cal_level1 cal_level0
+ cal_d1_5 cal_d1_4 cal_d1_3 cal_d1_2 cal_d1_1 cal_d1_0
+ d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 vdda 0 brolift_stage1
Xs2 resp resn r2p r2n vrefp vrefn vcm t080 t100 p2 p2b p2e p2eb p1 p1b ckb pd preset ib2 d2_1 d2_0 vdda 0 brolift_stage15 csample=250f
XC3p r2p 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XC3n r2n 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7

* LOGIC
* Only stage 1 is simulated, so the later decisions reach the logic as zeros. The engine's
* controls do not depend on them during the frame that this testbench runs.
* As in the converter testbenches, the logic sees its inputs 20 ns late, so the controls of a
* sample reach stage 1 20 ns into its sampling phase.
.model cal_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20n fall_delay=20n)
asense [phi1 rst_n pd cal_start d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 low]
+ [logic_clk logic_rst_n logic_pd logic_start
+ logic_d1_5 logic_d1_4 logic_d1_3 logic_d1_2 logic_d1_1 logic_d1_0 logic_low] cal_sense
.model cal_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/brolift_cal_cosim.vvp"] delay=100p)
alogic [logic_clk logic_rst_n logic_pd logic_start
+ logic_d1_5 logic_d1_4 logic_d1_3 logic_d1_2 logic_d1_1 logic_d1_0
+ logic_low logic_low logic_low logic_low logic_low logic_low logic_low
+ logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low]
+ [logic_cal logic_cal_step logic_cal_down
+ logic_cal_level6 logic_cal_level5 logic_cal_level4 logic_cal_level3
+ logic_cal_level2 logic_cal_level1 logic_cal_level0
+ logic_cal_d1_5 logic_cal_d1_4 logic_cal_d1_3 logic_cal_d1_2 logic_cal_d1_1 logic_cal_d1_0
+ logic_preset logic_busy] cal_logic
.model cal_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)
adrive [logic_cal logic_cal_step logic_cal_down
+ logic_cal_level6 logic_cal_level5 logic_cal_level4 logic_cal_level3
+ logic_cal_level2 logic_cal_level1 logic_cal_level0
+ logic_cal_d1_5 logic_cal_d1_4 logic_cal_d1_3 logic_cal_d1_2 logic_cal_d1_1 logic_cal_d1_0
+ logic_preset]
+ [cal cal_step cal_down
+ cal_level6 cal_level5 cal_level4 cal_level3 cal_level2 cal_level1 cal_level0
+ cal_d1_5 cal_d1_4 cal_d1_3 cal_d1_2 cal_d1_1 cal_d1_0
+ preset] cal_drive

.control
set num_threads=1
set xtrtol=7
option klu
tran 1n 2130n
let vres = v(resp) - v(resn)

* RESIDUES
* Read at the end of each amplify phase, where stage 2 samples.
let k = 0
while k lt 21
  let tread = k * 100n + 97.5n
  let res = 1e30
  meas tran res find vres at=$&tread
  echo "residue $&k $&res"
  let k = k + 1
end
.endc
.end
