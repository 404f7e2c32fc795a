* Brolift converter with its logic, fed from bench sources
* Each deck that includes this drives vinp_src, vinn_src, pd_src and rst_src.

.include cells/brolift_stage1.spice
.include cells/brolift_mdac1.spice
.include cells/brolift_stage15.spice
.include cells/brolift_flash.spice
.include cells/brolift_core.spice

.option klu

* SUPPLY
Vdda vdda 0 {vdd}

* REFERENCES THROUGH 25 OHM
Vrp vrefp_src 0 1.3
Vrn vrefn_src 0 0.5
Vcm vcm_src 0 0.9
Rrp vrefp_src vrefp 25
Rrn vrefn_src vrefn 25
Rcm vcm_src vcm 25

* INPUT, PD AND RESET THROUGH THE BENCH IMPEDANCES
Rip vinp_src vinp 25
Rin vinn_src vinn 25
Rpd pd_src pd 50
Rrst rst_src rst_n 50

* CLOCK PHASES THROUGH 50 OHM
* PHI1 high from 0.5 to 48 ns, PHI2 from 50.5 to 98 ns, 0.5 ns edges, 1.5 ns gaps.
Vphi1 phi1_src 0 pulse(0 {vdd} 0 0.5n 0.5n 47.5n 100n)
Vphi2 phi2_src 0 pulse(0 {vdd} 50n 0.5n 0.5n 47.5n 100n)
Rphi1 phi1_src phi1 50
Rphi2 phi2_src phi2 50

* CONVERTER
Xadc vinp vinn vrefp vrefn vcm phi1 phi2 pd preset cal cal_step cal_down
+ cal_level6 cal_level5 cal_level4 cal_level3 cal_level2 cal_level1 cal_level0
+ cal_d1_5 cal_d1_4 cal_d1_3 cal_d1_2 cal_d1_1 cal_d1_0
+ d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_1 d2_0 d3_1 d3_0 d4_1 d4_0 d5_1 d5_0 d6_1 d6_0 d7_1 d7_0
+ df2 df1 df0 vdda 0 brolift_core

* LOGIC
.include benches/cosim.inc
