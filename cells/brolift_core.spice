.subckt brolift_core vinp vinn vrefp vrefn vcm phi1 phi2 pd preset cal cal_step cal_down
+ cal_level6 cal_level5 cal_level4 cal_level3 cal_level2 cal_level1 cal_level0
+ cal_d1_5 cal_d1_4 cal_d1_3 cal_d1_2 cal_d1_1 cal_d1_0
+ d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_1 d2_0 d3_1 d3_0 d4_1 d4_0 d5_1 d5_0 d6_1 d6_0 d7_1 d7_0
+ df2 df1 df0 vdda vssa

* REFERENCES, BIAS AND CLOCKS
Xref vrefp vrefn vcm vssa brolift_refdecap
Xbias pd ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdda vssa brolift_bias
Xclk phi1 phi2 pd p1 p1b p1e p1eb p2 p2b p2e p2eb cka ckb vdda vssa brolift_clkgen
Xlad vrefp vrefn pd t065 t070 t075 t080 t085 t090 t095 t100 t105 t110 t115 vdda vssa brolift_ladder

* STAGE 1
Xs1 vinp vinn r1p r1n vrefp vrefn vcm t065 t075 t085 t095 t105 t115
+ p1 p1b p1e p1eb p2 cka pd preset ib1 cal cal_step cal_down
+ cal_level6 cal_level5 cal_level4 cal_level3 cal_level2 cal_level1 cal_level0
+ cal_d1_5 cal_d1_4 cal_d1_3 cal_d1_2 cal_d1_1 cal_d1_0
+ d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 vdda vssa brolift_stage1

* STAGES 2 TO 7
* Even stages sample on PHI2 and amplify on PHI1, odd stages the reverse.
Xs2 r1p r1n r2p r2n vrefp vrefn vcm t080 t100 p2 p2b p2e p2eb p1 p1b ckb pd preset ib2 d2_1 d2_0 vdda vssa brolift_stage15 csample=250f
Xs3 r2p r2n r3p r3n vrefp vrefn vcm t080 t100 p1 p1b p1e p1eb p2 p2b cka pd preset ib3 d3_1 d3_0 vdda vssa brolift_stage15 csample=125f
Xs4 r3p r3n r4p r4n vrefp vrefn vcm t080 t100 p2 p2b p2e p2eb p1 p1b ckb pd preset ib4 d4_1 d4_0 vdda vssa brolift_stage15 csample=60f
Xs5 r4p r4n r5p r5n vrefp vrefn vcm t080 t100 p1 p1b p1e p1eb p2 p2b cka pd preset ib5 d5_1 d5_0 vdda vssa brolift_stage15 csample=60f
Xs6 r5p r5n r6p r6n vrefp vrefn vcm t080 t100 p2 p2b p2e p2eb p1 p1b ckb pd preset ib6 d6_1 d6_0 vdda vssa brolift_stage15 csample=60f
Xs7 r6p r6n r7p r7n vrefp vrefn vcm t080 t100 p1 p1b p1e p1eb p2 p2b cka pd preset ib7 d7_1 d7_0 vdda vssa brolift_stage15 csample=60f

* FLASH
Xfl r7p r7n t070 t090 t110 ckb df2 df1 df0 vdda vssa brolift_flash

* WIRE LOADS
* Residue lines run about 100 um between stages.
Cw1p r1p vssa 10f $ wire
Cw1n r1n vssa 10f $ wire
Cw2p r2p vssa 8f $ wire
Cw2n r2n vssa 8f $ wire
Cw3p r3p vssa 8f $ wire
Cw3n r3n vssa 8f $ wire
Cw4p r4p vssa 8f $ wire
Cw4n r4n vssa 8f $ wire
Cw5p r5p vssa 8f $ wire
Cw5n r5n vssa 8f $ wire
Cw6p r6p vssa 8f $ wire
Cw6n r6n vssa 8f $ wire
Cw7p r7p vssa 8f $ wire
Cw7n r7n vssa 8f $ wire
* Clock trunks run across the whole pipeline.
Cwc1 p1 vssa 50f $ wire
Cwc2 p2 vssa 50f $ wire
Cwc3 p1e vssa 50f $ wire
Cwc4 p2e vssa 50f $ wire
Cwc5 p1b vssa 50f $ wire
Cwc6 p2b vssa 50f $ wire
Cwc7 p1eb vssa 50f $ wire
Cwc8 p2eb vssa 50f $ wire
Cwc9 cka vssa 40f $ wire
Cwc10 ckb vssa 40f $ wire
.ends
