.subckt brolift_stage1 vinp vinn resp resn vrefp vrefn vcm t065 t075 t085 t095 t105 t115
+ p1 p1b p1e p1eb p2 cka pd preset ib cal cal_step cal_down
+ cal_level6 cal_level5 cal_level4 cal_level3 cal_level2 cal_level1 cal_level0
+ cal_d1_5 cal_d1_4 cal_d1_3 cal_d1_2 cal_d1_1 cal_d1_0
+ d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 vdda vssa

* INPUT SWITCHES
Xbootp vinp pb1 pb2 pb3 pb4 pb5 pb6 pb7 pc8 pc4 pc2 pc1 pc0 trk pd vdda vssa brolift_bootstrap
Xbootn vinn nb1 nb2 nb3 nb4 nb5 nb6 nb7 nc8 nc4 nc2 nc1 nc0 trk pd vdda vssa brolift_bootstrap

* MDAC
* Arrays, switches, DAC drivers and amplifier, the block that is drawn as one.
Xmdac pb1 pb2 pb3 pb4 pb5 pb6 pb7 pc8 pc4 pc2 pc1 pc0
+ nb1 nb2 nb3 nb4 nb5 nb6 nb7 nc8 nc4 nc2 nc1 nc0 resp resn vrefp vrefn vcm
+ p1 p2 preset pd ib sumb rsta en enb
+ h_b1 h_b2 h_b3 h_b4 h_b5 h_b6 h_b7 h_c8 h_c4 h_c2 h_c1 h_st vdda vssa brolift_mdac1

* MDAC DECODE
* Tracking, reset and drive enables and the plate levels, from the phases, the decisions
* and the calibration inputs.
Xdec trk sumb rsta en enb h_b1 h_b2 h_b3 h_b4 h_b5 h_b6 h_b7 h_c8 h_c4 h_c2 h_c1 h_st
+ p1 p1b p1e p2 preset pd cal cal_step cal_down
+ cal_level6 cal_level5 cal_level4 cal_level3 cal_level2 cal_level1 cal_level0
+ cal_d1_5 cal_d1_4 cal_d1_3 cal_d1_2 cal_d1_1 cal_d1_0
+ d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 vdda vssa brolift_s1_decode

* SUB-ADC
* Tap pairs are symmetric about 0.9 V and swapped for the negative thresholds.
Xcmp0 vinp vinn t065 t115 vcm p1 p1b p2 cka d1_0 d1_0b vdda vssa brolift_s1_comparator
Xcmp1 vinp vinn t075 t105 vcm p1 p1b p2 cka d1_1 d1_1b vdda vssa brolift_s1_comparator
Xcmp2 vinp vinn t085 t095 vcm p1 p1b p2 cka d1_2 d1_2b vdda vssa brolift_s1_comparator
Xcmp3 vinp vinn t095 t085 vcm p1 p1b p2 cka d1_3 d1_3b vdda vssa brolift_s1_comparator
Xcmp4 vinp vinn t105 t075 vcm p1 p1b p2 cka d1_4 d1_4b vdda vssa brolift_s1_comparator
Xcmp5 vinp vinn t115 t065 vcm p1 p1b p2 cka d1_5 d1_5b vdda vssa brolift_s1_comparator

* WIRE LOADS
Cwrp resp vssa 30f $ wire
Cwrn resn vssa 30f $ wire
.ends
