Brolift stage 1 testbench
.include cells/brolift_stage1.spice
.include cells/brolift_stage15.spice

* SUPPLY AND REFERENCES
Vdd vdda 0 {vdd}
Vrp vrefp_s 0 1.3
Rrp vrefp_s vrefp 25
Vrn vrefn_s 0 0.5
Rrn vrefn_s vrefn 25
Vcm vcm_s 0 0.9
Rcm vcm_s vcm 25

* INPUT
Vinp inp_s 0 PWL(0.000n 0.9 52.000n 0.9 52.500n 0.9 152.500n 0.9 153.000n 0.925 253.000n 0.925 253.500n 0.875 353.500n 0.875 354.000n 1.29 454.000n 1.29 454.500n 0.51 606.500n 0.51 607.000n 0.9400000000000001 759.000n 0.9400000000000001 759.500n 0.96 911.500n 0.96 912.000n 0.9 1064.000n 0.9 1064.500n 0.9 1164.500n 0.9 1165.000n 0.9 1265.000n 0.9 1265.500n 0.9 1365.500n 0.9 1366.000n 0.9 1466.000n 0.9 1466.500n 0.9)
Vinn inn_s 0 PWL(0.000n 0.9 52.000n 0.9 52.500n 0.9 152.500n 0.9 153.000n 0.875 253.000n 0.875 253.500n 0.925 353.500n 0.925 354.000n 0.51 454.000n 0.51 454.500n 1.29 606.500n 1.29 607.000n 0.86 759.000n 0.86 759.500n 0.8400000000000001 911.500n 0.8400000000000001 912.000n 0.9 1064.000n 0.9 1064.500n 0.9 1164.500n 0.9 1165.000n 0.9 1265.000n 0.9 1265.500n 0.9 1365.500n 0.9 1366.000n 0.9 1466.000n 0.9 1466.500n 0.9)
Rinp inp_s vinp 25
Rinn inn_s vinn 25

* CLOCK, POWER-DOWN AND PRESET
Vphi1 phi1_s 0 PWL(0.000n 0 0.001n 0 0.500n {vdd} 48.000n {vdd} 48.500n 0 100.500n 0 101.000n {vdd} 148.500n {vdd} 149.000n 0 201.000n 0 201.500n {vdd} 249.000n {vdd} 249.500n 0 301.500n 0 302.000n {vdd} 349.500n {vdd} 350.000n 0 402.000n 0 402.500n {vdd} 450.000n {vdd} 450.500n 0 554.500n 0 555.000n {vdd} 602.500n {vdd} 603.000n 0 707.000n 0 707.500n {vdd} 755.000n {vdd} 755.500n 0 859.500n 0 860.000n {vdd} 907.500n {vdd} 908.000n 0 1012.000n 0 1012.500n {vdd} 1060.000n {vdd} 1060.500n 0 1112.500n 0 1113.000n {vdd} 1160.500n {vdd} 1161.000n 0 1213.000n 0 1213.500n {vdd} 1261.000n {vdd} 1261.500n 0 1313.500n 0 1314.000n {vdd} 1361.500n {vdd} 1362.000n 0 1414.000n 0 1414.500n {vdd} 1462.000n {vdd} 1462.500n 0 1514.500n 0 1515.000n {vdd} 1562.500n {vdd} 1563.000n 0)
Vphi2 phi2_s 0 PWL(0.000n 0 50.000n 0 50.500n {vdd} 98.500n {vdd} 99.000n 0 150.500n 0 151.000n {vdd} 199.000n {vdd} 199.500n 0 251.000n 0 251.500n {vdd} 299.500n {vdd} 300.000n 0 351.500n 0 352.000n {vdd} 400.000n {vdd} 400.500n 0 452.000n 0 452.500n {vdd} 552.500n {vdd} 553.000n 0 604.500n 0 605.000n {vdd} 705.000n {vdd} 705.500n 0 757.000n 0 757.500n {vdd} 857.500n {vdd} 858.000n 0 909.500n 0 910.000n {vdd} 1010.000n {vdd} 1010.500n 0 1062.000n 0 1062.500n {vdd} 1110.500n {vdd} 1111.000n 0 1162.500n 0 1163.000n {vdd} 1211.000n {vdd} 1211.500n 0 1263.000n 0 1263.500n {vdd} 1311.500n {vdd} 1312.000n 0 1363.500n 0 1364.000n {vdd} 1412.000n {vdd} 1412.500n 0 1464.000n 0 1464.500n {vdd} 1512.500n {vdd} 1513.000n 0 1564.500n 0 1565.000n {vdd} 1613.000n {vdd} 1613.500n 0)
Rphi1 phi1_s phi1 50
Rphi2 phi2_s phi2 50
Vpd pd_s 0 0
Rpd pd_s pd 50
Vpre pre_s 0 PWL(0 {vdd} 100.500n {vdd} 101.000n 0)
Rpre pre_s preset 50

* CALIBRATION CONTROLS
Vcal cal_s 0 PWL(0.000n 0 99.500n 0 100.000n 0 200.000n 0 200.500n 0 300.500n 0 301.000n 0 401.000n 0 401.500n 0 553.500n 0 554.000n 0 706.000n 0 706.500n 0 858.500n 0 859.000n 0 1011.000n 0 1011.500n {vdd} 1111.500n {vdd} 1112.000n {vdd} 1212.000n {vdd} 1212.500n {vdd} 1312.500n {vdd} 1313.000n {vdd} 1413.000n {vdd} 1413.500n {vdd} 1513.500n {vdd} 1514.000n {vdd})
Rcal cal_s cal 50
Vcal_step cal_step_s 0 PWL(0.000n 0 99.500n 0 100.000n 0 200.000n 0 200.500n 0 300.500n 0 301.000n 0 401.000n 0 401.500n 0 553.500n 0 554.000n 0 706.000n 0 706.500n 0 858.500n 0 859.000n 0 1011.000n 0 1011.500n 0 1111.500n 0 1112.000n {vdd} 1212.000n {vdd} 1212.500n 0 1312.500n 0 1313.000n {vdd} 1413.000n {vdd} 1413.500n 0 1513.500n 0 1514.000n {vdd})
Rcal_step cal_step_s cal_step 50
Vcal_down cal_down_s 0 PWL(0.000n 0 99.500n 0 100.000n 0 200.000n 0 200.500n 0 300.500n 0 301.000n 0 401.000n 0 401.500n 0 553.500n 0 554.000n 0 706.000n 0 706.500n 0 858.500n 0 859.000n 0 1011.000n 0 1011.500n 0 1111.500n 0 1112.000n 0 1212.000n 0 1212.500n 0 1312.500n 0 1313.000n {vdd} 1413.000n {vdd} 1413.500n 0 1513.500n 0 1514.000n {vdd})
Rcal_down cal_down_s cal_down 50
Vcal_level0 cal_level0_s 0 PWL(0.000n 0 99.500n 0 100.000n 0 200.000n 0 200.500n 0 300.500n 0 301.000n 0 401.000n 0 401.500n 0 553.500n 0 554.000n 0 706.000n 0 706.500n 0 858.500n 0 859.000n 0 1011.000n 0 1011.500n {vdd} 1111.500n {vdd} 1112.000n {vdd} 1212.000n {vdd} 1212.500n 0 1312.500n 0 1313.000n 0 1413.000n 0 1413.500n {vdd} 1513.500n {vdd} 1514.000n {vdd})
Rcal_level0 cal_level0_s cal_level0 50
Vcal_level1 cal_level1_s 0 PWL(0.000n 0 99.500n 0 100.000n 0 200.000n 0 200.500n 0 300.500n 0 301.000n 0 401.000n 0 401.500n 0 553.500n 0 554.000n 0 706.000n 0 706.500n 0 858.500n 0 859.000n 0 1011.000n 0 1011.500n 0 1111.500n 0 1112.000n 0 1212.000n 0 1212.500n 0 1312.500n 0 1313.000n 0 1413.000n 0 1413.500n {vdd} 1513.500n {vdd} 1514.000n {vdd})
Rcal_level1 cal_level1_s cal_level1 50
Vcal_level2 cal_level2_s 0 PWL(0.000n 0 99.500n 0 100.000n 0 200.000n 0 200.500n 0 300.500n 0 301.000n 0 401.000n 0 401.500n 0 553.500n 0 554.000n 0 706.000n 0 706.500n 0 858.500n 0 859.000n 0 1011.000n 0 1011.500n 0 1111.500n 0 1112.000n 0 1212.000n 0 1212.500n 0 1312.500n 0 1313.000n 0 1413.000n 0 1413.500n {vdd} 1513.500n {vdd} 1514.000n {vdd})
Rcal_level2 cal_level2_s cal_level2 50
Vcal_level3 cal_level3_s 0 PWL(0.000n 0 99.500n 0 100.000n 0 200.000n 0 200.500n 0 300.500n 0 301.000n 0 401.000n 0 401.500n 0 553.500n 0 554.000n 0 706.000n 0 706.500n 0 858.500n 0 859.000n 0 1011.000n 0 1011.500n 0 1111.500n 0 1112.000n 0 1212.000n 0 1212.500n 0 1312.500n 0 1313.000n 0 1413.000n 0 1413.500n {vdd} 1513.500n {vdd} 1514.000n {vdd})
Rcal_level3 cal_level3_s cal_level3 50
Vcal_level4 cal_level4_s 0 PWL(0.000n 0 99.500n 0 100.000n 0 200.000n 0 200.500n 0 300.500n 0 301.000n 0 401.000n 0 401.500n 0 553.500n 0 554.000n 0 706.000n 0 706.500n 0 858.500n 0 859.000n 0 1011.000n 0 1011.500n 0 1111.500n 0 1112.000n 0 1212.000n 0 1212.500n 0 1312.500n 0 1313.000n 0 1413.000n 0 1413.500n {vdd} 1513.500n {vdd} 1514.000n {vdd})
Rcal_level4 cal_level4_s cal_level4 50
Vcal_level5 cal_level5_s 0 PWL(0.000n 0 99.500n 0 100.000n 0 200.000n 0 200.500n 0 300.500n 0 301.000n 0 401.000n 0 401.500n 0 553.500n 0 554.000n 0 706.000n 0 706.500n 0 858.500n 0 859.000n 0 1011.000n 0 1011.500n 0 1111.500n 0 1112.000n 0 1212.000n 0 1212.500n 0 1312.500n 0 1313.000n 0 1413.000n 0 1413.500n {vdd} 1513.500n {vdd} 1514.000n {vdd})
Rcal_level5 cal_level5_s cal_level5 50
Vcal_level6 cal_level6_s 0 PWL(0.000n 0 99.500n 0 100.000n 0 200.000n 0 200.500n 0 300.500n 0 301.000n 0 401.000n 0 401.500n 0 553.500n 0 554.000n 0 706.000n 0 706.500n 0 858.500n 0 859.000n 0 1011.000n 0 1011.500n 0 1111.500n 0 1112.000n 0 1212.000n 0 1212.500n {vdd} 1312.500n {vdd} 1313.000n {vdd} 1413.000n {vdd} 1413.500n {vdd} 1513.500n {vdd} 1514.000n {vdd})
Rcal_level6 cal_level6_s cal_level6 50
Vcal_d1_0 cal_d1_0_s 0 PWL(0.000n 0 99.500n 0 100.000n 0 200.000n 0 200.500n 0 300.500n 0 301.000n 0 401.000n 0 401.500n 0 553.500n 0 554.000n 0 706.000n 0 706.500n 0 858.500n 0 859.000n 0 1011.000n 0 1011.500n 0 1111.500n 0 1112.000n 0 1212.000n 0 1212.500n {vdd} 1312.500n {vdd} 1313.000n {vdd} 1413.000n {vdd} 1413.500n {vdd} 1513.500n {vdd} 1514.000n {vdd})
Rcal_d1_0 cal_d1_0_s cal_d1_0 50
Vcal_d1_1 cal_d1_1_s 0 PWL(0.000n 0 99.500n 0 100.000n 0 200.000n 0 200.500n 0 300.500n 0 301.000n 0 401.000n 0 401.500n 0 553.500n 0 554.000n 0 706.000n 0 706.500n 0 858.500n 0 859.000n 0 1011.000n 0 1011.500n 0 1111.500n 0 1112.000n 0 1212.000n 0 1212.500n {vdd} 1312.500n {vdd} 1313.000n {vdd} 1413.000n {vdd} 1413.500n {vdd} 1513.500n {vdd} 1514.000n {vdd})
Rcal_d1_1 cal_d1_1_s cal_d1_1 50
Vcal_d1_2 cal_d1_2_s 0 PWL(0.000n 0 99.500n 0 100.000n 0 200.000n 0 200.500n 0 300.500n 0 301.000n 0 401.000n 0 401.500n 0 553.500n 0 554.000n 0 706.000n 0 706.500n 0 858.500n 0 859.000n 0 1011.000n 0 1011.500n 0 1111.500n 0 1112.000n 0 1212.000n 0 1212.500n {vdd} 1312.500n {vdd} 1313.000n {vdd} 1413.000n {vdd} 1413.500n {vdd} 1513.500n {vdd} 1514.000n {vdd})
Rcal_d1_2 cal_d1_2_s cal_d1_2 50
Vcal_d1_3 cal_d1_3_s 0 PWL(0.000n 0 99.500n 0 100.000n 0 200.000n 0 200.500n 0 300.500n 0 301.000n 0 401.000n 0 401.500n 0 553.500n 0 554.000n 0 706.000n 0 706.500n 0 858.500n 0 859.000n 0 1011.000n 0 1011.500n 0 1111.500n 0 1112.000n 0 1212.000n 0 1212.500n 0 1312.500n 0 1313.000n 0 1413.000n 0 1413.500n {vdd} 1513.500n {vdd} 1514.000n {vdd})
Rcal_d1_3 cal_d1_3_s cal_d1_3 50
Vcal_d1_4 cal_d1_4_s 0 PWL(0.000n 0 99.500n 0 100.000n 0 200.000n 0 200.500n 0 300.500n 0 301.000n 0 401.000n 0 401.500n 0 553.500n 0 554.000n 0 706.000n 0 706.500n 0 858.500n 0 859.000n 0 1011.000n 0 1011.500n 0 1111.500n 0 1112.000n 0 1212.000n 0 1212.500n 0 1312.500n 0 1313.000n 0 1413.000n 0 1413.500n {vdd} 1513.500n {vdd} 1514.000n {vdd})
Rcal_d1_4 cal_d1_4_s cal_d1_4 50
Vcal_d1_5 cal_d1_5_s 0 PWL(0.000n 0 99.500n 0 100.000n 0 200.000n 0 200.500n 0 300.500n 0 301.000n 0 401.000n 0 401.500n 0 553.500n 0 554.000n 0 706.000n 0 706.500n 0 858.500n 0 859.000n 0 1011.000n 0 1011.500n 0 1111.500n 0 1112.000n 0 1212.000n 0 1212.500n 0 1312.500n 0 1313.000n 0 1413.000n 0 1413.500n {vdd} 1513.500n {vdd} 1514.000n {vdd})
Rcal_d1_5 cal_d1_5_s cal_d1_5 50

* CLOCKS, BIAS AND LADDER
Xclk phi1 phi2 pd p1 p1b p1e p1eb p2 p2b p2e p2eb cka ckb vdda 0 brolift_clkgen
Xbias pd ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdda 0 brolift_bias
Xlad vrefp vrefn pd t065 t070 t075 t080 t085 t090 t095 t100 t105 t110 t115 vdda 0 brolift_ladder

* STAGE 1
Xs1 vinp vinn resp resn vrefp vrefn vcm t065 t075 t085 t095 t105 t115
+ p1 p1b p1e p1eb p2 p2b cka pd preset ib1 cal cal_step cal_down
+ cal_level6 cal_level5 cal_level4 cal_level3 cal_level2 cal_level1 cal_level0
+ cal_d1_5 cal_d1_4 cal_d1_3 cal_d1_2 cal_d1_1 cal_d1_0
+ d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 vdda 0 brolift_stage1

* THRESHOLD REPLICA
* Six more comparators on the same ladder and clock, each fed a staircase across its own
* threshold, one level a conversion, so every threshold is found in the same run.
Vthp0 thp0_s 0 PWL(0.000n 0.64 52.000n 0.64 52.500n 0.643846 152.500n 0.643846 153.000n 0.647692 253.000n 0.647692 253.500n 0.651538 353.500n 0.651538 354.000n 0.655385 454.000n 0.655385 454.500n 0.659231 606.500n 0.659231 607.000n 0.663077 759.000n 0.663077 759.500n 0.666923 911.500n 0.666923 912.000n 0.670769 1064.000n 0.670769 1064.500n 0.674615 1164.500n 0.674615 1165.000n 0.678462 1265.000n 0.678462 1265.500n 0.682308 1365.500n 0.682308 1366.000n 0.686154 1466.000n 0.686154 1466.500n 0.69)
Vthn0 thn0_s 0 PWL(0.000n 1.16 52.000n 1.16 52.500n 1.156154 152.500n 1.156154 153.000n 1.152308 253.000n 1.152308 253.500n 1.148462 353.500n 1.148462 354.000n 1.144615 454.000n 1.144615 454.500n 1.140769 606.500n 1.140769 607.000n 1.136923 759.000n 1.136923 759.500n 1.133077 911.500n 1.133077 912.000n 1.129231 1064.000n 1.129231 1064.500n 1.125385 1164.500n 1.125385 1165.000n 1.121538 1265.000n 1.121538 1265.500n 1.117692 1365.500n 1.117692 1366.000n 1.113846 1466.000n 1.113846 1466.500n 1.11)
Rthp0 thp0_s thp0 25
Rthn0 thn0_s thn0 25
Xthr0 thp0 thn0 t065 t115 cka thq0 thqb0 vdda 0 brolift_comparator
Vthp1 thp1_s 0 PWL(0.000n 0.734 52.000n 0.734 52.500n 0.737846 152.500n 0.737846 153.000n 0.741692 253.000n 0.741692 253.500n 0.745538 353.500n 0.745538 354.000n 0.749385 454.000n 0.749385 454.500n 0.753231 606.500n 0.753231 607.000n 0.757077 759.000n 0.757077 759.500n 0.760923 911.500n 0.760923 912.000n 0.764769 1064.000n 0.764769 1064.500n 0.768615 1164.500n 0.768615 1165.000n 0.772462 1265.000n 0.772462 1265.500n 0.776308 1365.500n 0.776308 1366.000n 0.780154 1466.000n 0.780154 1466.500n 0.784)
Vthn1 thn1_s 0 PWL(0.000n 1.066 52.000n 1.066 52.500n 1.062154 152.500n 1.062154 153.000n 1.058308 253.000n 1.058308 253.500n 1.054462 353.500n 1.054462 354.000n 1.050615 454.000n 1.050615 454.500n 1.046769 606.500n 1.046769 607.000n 1.042923 759.000n 1.042923 759.500n 1.039077 911.500n 1.039077 912.000n 1.035231 1064.000n 1.035231 1064.500n 1.031385 1164.500n 1.031385 1165.000n 1.027538 1265.000n 1.027538 1265.500n 1.023692 1365.500n 1.023692 1366.000n 1.019846 1466.000n 1.019846 1466.500n 1.016)
Rthp1 thp1_s thp1 25
Rthn1 thn1_s thn1 25
Xthr1 thp1 thn1 t075 t105 cka thq1 thqb1 vdda 0 brolift_comparator
Vthp2 thp2_s 0 PWL(0.000n 0.828 52.000n 0.828 52.500n 0.831846 152.500n 0.831846 153.000n 0.835692 253.000n 0.835692 253.500n 0.839538 353.500n 0.839538 354.000n 0.843385 454.000n 0.843385 454.500n 0.847231 606.500n 0.847231 607.000n 0.851077 759.000n 0.851077 759.500n 0.854923 911.500n 0.854923 912.000n 0.858769 1064.000n 0.858769 1064.500n 0.862615 1164.500n 0.862615 1165.000n 0.866462 1265.000n 0.866462 1265.500n 0.870308 1365.500n 0.870308 1366.000n 0.874154 1466.000n 0.874154 1466.500n 0.878)
Vthn2 thn2_s 0 PWL(0.000n 0.972 52.000n 0.972 52.500n 0.968154 152.500n 0.968154 153.000n 0.964308 253.000n 0.964308 253.500n 0.960462 353.500n 0.960462 354.000n 0.956615 454.000n 0.956615 454.500n 0.952769 606.500n 0.952769 607.000n 0.948923 759.000n 0.948923 759.500n 0.945077 911.500n 0.945077 912.000n 0.941231 1064.000n 0.941231 1064.500n 0.937385 1164.500n 0.937385 1165.000n 0.933538 1265.000n 0.933538 1265.500n 0.929692 1365.500n 0.929692 1366.000n 0.925846 1466.000n 0.925846 1466.500n 0.922)
Rthp2 thp2_s thp2 25
Rthn2 thn2_s thn2 25
Xthr2 thp2 thn2 t085 t095 cka thq2 thqb2 vdda 0 brolift_comparator
Vthp3 thp3_s 0 PWL(0.000n 0.922 52.000n 0.922 52.500n 0.925846 152.500n 0.925846 153.000n 0.929692 253.000n 0.929692 253.500n 0.933538 353.500n 0.933538 354.000n 0.937385 454.000n 0.937385 454.500n 0.941231 606.500n 0.941231 607.000n 0.945077 759.000n 0.945077 759.500n 0.948923 911.500n 0.948923 912.000n 0.952769 1064.000n 0.952769 1064.500n 0.956615 1164.500n 0.956615 1165.000n 0.960462 1265.000n 0.960462 1265.500n 0.964308 1365.500n 0.964308 1366.000n 0.968154 1466.000n 0.968154 1466.500n 0.972)
Vthn3 thn3_s 0 PWL(0.000n 0.878 52.000n 0.878 52.500n 0.874154 152.500n 0.874154 153.000n 0.870308 253.000n 0.870308 253.500n 0.866462 353.500n 0.866462 354.000n 0.862615 454.000n 0.862615 454.500n 0.858769 606.500n 0.858769 607.000n 0.854923 759.000n 0.854923 759.500n 0.851077 911.500n 0.851077 912.000n 0.847231 1064.000n 0.847231 1064.500n 0.843385 1164.500n 0.843385 1165.000n 0.839538 1265.000n 0.839538 1265.500n 0.835692 1365.500n 0.835692 1366.000n 0.831846 1466.000n 0.831846 1466.500n 0.828)
Rthp3 thp3_s thp3 25
Rthn3 thn3_s thn3 25
Xthr3 thp3 thn3 t095 t085 cka thq3 thqb3 vdda 0 brolift_comparator
Vthp4 thp4_s 0 PWL(0.000n 1.016 52.000n 1.016 52.500n 1.019846 152.500n 1.019846 153.000n 1.023692 253.000n 1.023692 253.500n 1.027538 353.500n 1.027538 354.000n 1.031385 454.000n 1.031385 454.500n 1.035231 606.500n 1.035231 607.000n 1.039077 759.000n 1.039077 759.500n 1.042923 911.500n 1.042923 912.000n 1.046769 1064.000n 1.046769 1064.500n 1.050615 1164.500n 1.050615 1165.000n 1.054462 1265.000n 1.054462 1265.500n 1.058308 1365.500n 1.058308 1366.000n 1.062154 1466.000n 1.062154 1466.500n 1.066)
Vthn4 thn4_s 0 PWL(0.000n 0.784 52.000n 0.784 52.500n 0.780154 152.500n 0.780154 153.000n 0.776308 253.000n 0.776308 253.500n 0.772462 353.500n 0.772462 354.000n 0.768615 454.000n 0.768615 454.500n 0.764769 606.500n 0.764769 607.000n 0.760923 759.000n 0.760923 759.500n 0.757077 911.500n 0.757077 912.000n 0.753231 1064.000n 0.753231 1064.500n 0.749385 1164.500n 0.749385 1165.000n 0.745538 1265.000n 0.745538 1265.500n 0.741692 1365.500n 0.741692 1366.000n 0.737846 1466.000n 0.737846 1466.500n 0.734)
Rthp4 thp4_s thp4 25
Rthn4 thn4_s thn4 25
Xthr4 thp4 thn4 t105 t075 cka thq4 thqb4 vdda 0 brolift_comparator
Vthp5 thp5_s 0 PWL(0.000n 1.11 52.000n 1.11 52.500n 1.113846 152.500n 1.113846 153.000n 1.117692 253.000n 1.117692 253.500n 1.121538 353.500n 1.121538 354.000n 1.125385 454.000n 1.125385 454.500n 1.129231 606.500n 1.129231 607.000n 1.133077 759.000n 1.133077 759.500n 1.136923 911.500n 1.136923 912.000n 1.140769 1064.000n 1.140769 1064.500n 1.144615 1164.500n 1.144615 1165.000n 1.148462 1265.000n 1.148462 1265.500n 1.152308 1365.500n 1.152308 1366.000n 1.156154 1466.000n 1.156154 1466.500n 1.16)
Vthn5 thn5_s 0 PWL(0.000n 0.69 52.000n 0.69 52.500n 0.686154 152.500n 0.686154 153.000n 0.682308 253.000n 0.682308 253.500n 0.678462 353.500n 0.678462 354.000n 0.674615 454.000n 0.674615 454.500n 0.670769 606.500n 0.670769 607.000n 0.666923 759.000n 0.666923 759.500n 0.663077 911.500n 0.663077 912.000n 0.659231 1064.000n 0.659231 1064.500n 0.655385 1164.500n 0.655385 1165.000n 0.651538 1265.000n 0.651538 1265.500n 0.647692 1365.500n 0.647692 1366.000n 0.643846 1466.000n 0.643846 1466.500n 0.64)
Rthp5 thp5_s thp5 25
Rthn5 thn5_s thn5 25
Xthr5 thp5 thn5 t115 t065 cka thq5 thqb5 vdda 0 brolift_comparator

* STAGE 2
* The real stage 2 loads the residue. Its own output sees the 125 fF that stage 3 samples.
Xs2 resp resn r2p r2n vrefp vrefn vcm t080 t100 p2 p2b p2e p2eb p1 p1b ckb pd preset ib2 d2_1 d2_0 vdda 0 brolift_stage15 csample=250f
XC3p r2p 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XC3n r2n 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7

.control
set num_threads=1
option klu
tran 1n 1615.0n
let vdd = v(vdda)[0]
let vres = v(resp) - v(resn)

* GAIN
* Residue at the end of p2 for +50 and -50 mV, both with D1 = 0
meas tran res_gp find vres at=299.30n
meas tran res_gn find vres at=399.80n
let gain = (res_gp - res_gn) / 0.1

* SETTLING
* Each of these conversions has p2 stretched to 100 ns. The figure is the last time the
* residue is more than 0.8 mV from its final value, counted from the PHI2 edge at the pins.
let settle = 0
meas tran fin_sfp find vres at=552.30n
let err_sfp = abs(vres - fin_sfp) - 0.8m
meas tran last_sfp when err_sfp=0 cross=LAST from=452.25n to=552.30n
let set_sfp = last_sfp - 452.25n
if set_sfp gt settle
  let settle = set_sfp
end
meas tran fin_sfn find vres at=704.80n
let err_sfn = abs(vres - fin_sfn) - 0.8m
meas tran last_sfn when err_sfn=0 cross=LAST from=604.75n to=704.80n
let set_sfn = last_sfn - 604.75n
if set_sfn gt settle
  let settle = set_sfn
end
meas tran fin_stl find vres at=857.30n
let err_stl = abs(vres - fin_stl) - 0.8m
meas tran last_stl when err_stl=0 cross=LAST from=757.25n to=857.30n
let set_stl = last_stl - 757.25n
if set_stl gt settle
  let settle = set_stl
end
meas tran fin_sth find vres at=1009.80n
let err_sth = abs(vres - fin_sth) - 0.8m
meas tran last_sth when err_sth=0 cross=LAST from=909.75n to=1009.80n
let set_sth = last_sth - 909.75n
if set_sth gt settle
  let settle = set_sth
end
let settle_ns = settle * 1e9

* CALIBRATION CONVERSIONS
* Levels 1, 64 and 127, plain and with the step, added at level 1 and subtracted above.
meas tran res_c1p find vres at=1110.30n
meas tran res_c1s find vres at=1210.80n
meas tran res_c64p find vres at=1311.30n
meas tran res_c64s find vres at=1411.80n
meas tran res_c127p find vres at=1512.30n
meas tran res_c127s find vres at=1612.80n
let step_v = ((res_c1s - res_c1p) - (res_c64s - res_c64p) - (res_c127s - res_c127p)) / 3
let cal_step_lsb = step_v / gain / 1.5625m
let calres = vector(6)
let calres[0] = abs(res_c1p)
let calres[1] = abs(res_c1s)
let calres[2] = abs(res_c64p)
let calres[3] = abs(res_c64s)
let calres[4] = abs(res_c127p)
let calres[5] = abs(res_c127s)
let cal_residue_max_v = vecmax(calres)

* THRESHOLDS
* Each staircase spans 100 mV about 0.94 of its nominal threshold, where the comparators
* were found to flip, in 7.692 mV steps. The threshold is placed by the count of high decisions, which
* averages a decision that toggles near the threshold. It is left out unless the first
* decision is low and the last one high.
let thcount0 = 0
meas tran thq0_0 find v(thq0) at=98.30n
let thcount0 = thcount0 + (thq0_0 gt vdd / 2)
meas tran thq0_1 find v(thq0) at=198.80n
let thcount0 = thcount0 + (thq0_1 gt vdd / 2)
meas tran thq0_2 find v(thq0) at=299.30n
let thcount0 = thcount0 + (thq0_2 gt vdd / 2)
meas tran thq0_3 find v(thq0) at=399.80n
let thcount0 = thcount0 + (thq0_3 gt vdd / 2)
meas tran thq0_4 find v(thq0) at=552.30n
let thcount0 = thcount0 + (thq0_4 gt vdd / 2)
meas tran thq0_5 find v(thq0) at=704.80n
let thcount0 = thcount0 + (thq0_5 gt vdd / 2)
meas tran thq0_6 find v(thq0) at=857.30n
let thcount0 = thcount0 + (thq0_6 gt vdd / 2)
meas tran thq0_7 find v(thq0) at=1009.80n
let thcount0 = thcount0 + (thq0_7 gt vdd / 2)
meas tran thq0_8 find v(thq0) at=1110.30n
let thcount0 = thcount0 + (thq0_8 gt vdd / 2)
meas tran thq0_9 find v(thq0) at=1210.80n
let thcount0 = thcount0 + (thq0_9 gt vdd / 2)
meas tran thq0_10 find v(thq0) at=1311.30n
let thcount0 = thcount0 + (thq0_10 gt vdd / 2)
meas tran thq0_11 find v(thq0) at=1411.80n
let thcount0 = thcount0 + (thq0_11 gt vdd / 2)
meas tran thq0_12 find v(thq0) at=1512.30n
let thcount0 = thcount0 + (thq0_12 gt vdd / 2)
meas tran thq0_13 find v(thq0) at=1612.80n
let thcount0 = thcount0 + (thq0_13 gt vdd / 2)
let thok0 = (thq0_0 lt vdd / 2) & (thq0_13 gt vdd / 2)
let thr1 = -416.1538 - thcount0 * 7.692308
let thcount1 = 0
meas tran thq1_0 find v(thq1) at=98.30n
let thcount1 = thcount1 + (thq1_0 gt vdd / 2)
meas tran thq1_1 find v(thq1) at=198.80n
let thcount1 = thcount1 + (thq1_1 gt vdd / 2)
meas tran thq1_2 find v(thq1) at=299.30n
let thcount1 = thcount1 + (thq1_2 gt vdd / 2)
meas tran thq1_3 find v(thq1) at=399.80n
let thcount1 = thcount1 + (thq1_3 gt vdd / 2)
meas tran thq1_4 find v(thq1) at=552.30n
let thcount1 = thcount1 + (thq1_4 gt vdd / 2)
meas tran thq1_5 find v(thq1) at=704.80n
let thcount1 = thcount1 + (thq1_5 gt vdd / 2)
meas tran thq1_6 find v(thq1) at=857.30n
let thcount1 = thcount1 + (thq1_6 gt vdd / 2)
meas tran thq1_7 find v(thq1) at=1009.80n
let thcount1 = thcount1 + (thq1_7 gt vdd / 2)
meas tran thq1_8 find v(thq1) at=1110.30n
let thcount1 = thcount1 + (thq1_8 gt vdd / 2)
meas tran thq1_9 find v(thq1) at=1210.80n
let thcount1 = thcount1 + (thq1_9 gt vdd / 2)
meas tran thq1_10 find v(thq1) at=1311.30n
let thcount1 = thcount1 + (thq1_10 gt vdd / 2)
meas tran thq1_11 find v(thq1) at=1411.80n
let thcount1 = thcount1 + (thq1_11 gt vdd / 2)
meas tran thq1_12 find v(thq1) at=1512.30n
let thcount1 = thcount1 + (thq1_12 gt vdd / 2)
meas tran thq1_13 find v(thq1) at=1612.80n
let thcount1 = thcount1 + (thq1_13 gt vdd / 2)
let thok1 = (thq1_0 lt vdd / 2) & (thq1_13 gt vdd / 2)
let thr2 = -228.1538 - thcount1 * 7.692308
let thcount2 = 0
meas tran thq2_0 find v(thq2) at=98.30n
let thcount2 = thcount2 + (thq2_0 gt vdd / 2)
meas tran thq2_1 find v(thq2) at=198.80n
let thcount2 = thcount2 + (thq2_1 gt vdd / 2)
meas tran thq2_2 find v(thq2) at=299.30n
let thcount2 = thcount2 + (thq2_2 gt vdd / 2)
meas tran thq2_3 find v(thq2) at=399.80n
let thcount2 = thcount2 + (thq2_3 gt vdd / 2)
meas tran thq2_4 find v(thq2) at=552.30n
let thcount2 = thcount2 + (thq2_4 gt vdd / 2)
meas tran thq2_5 find v(thq2) at=704.80n
let thcount2 = thcount2 + (thq2_5 gt vdd / 2)
meas tran thq2_6 find v(thq2) at=857.30n
let thcount2 = thcount2 + (thq2_6 gt vdd / 2)
meas tran thq2_7 find v(thq2) at=1009.80n
let thcount2 = thcount2 + (thq2_7 gt vdd / 2)
meas tran thq2_8 find v(thq2) at=1110.30n
let thcount2 = thcount2 + (thq2_8 gt vdd / 2)
meas tran thq2_9 find v(thq2) at=1210.80n
let thcount2 = thcount2 + (thq2_9 gt vdd / 2)
meas tran thq2_10 find v(thq2) at=1311.30n
let thcount2 = thcount2 + (thq2_10 gt vdd / 2)
meas tran thq2_11 find v(thq2) at=1411.80n
let thcount2 = thcount2 + (thq2_11 gt vdd / 2)
meas tran thq2_12 find v(thq2) at=1512.30n
let thcount2 = thcount2 + (thq2_12 gt vdd / 2)
meas tran thq2_13 find v(thq2) at=1612.80n
let thcount2 = thcount2 + (thq2_13 gt vdd / 2)
let thok2 = (thq2_0 lt vdd / 2) & (thq2_13 gt vdd / 2)
let thr3 = -40.1538 - thcount2 * 7.692308
let thcount3 = 0
meas tran thq3_0 find v(thq3) at=98.30n
let thcount3 = thcount3 + (thq3_0 gt vdd / 2)
meas tran thq3_1 find v(thq3) at=198.80n
let thcount3 = thcount3 + (thq3_1 gt vdd / 2)
meas tran thq3_2 find v(thq3) at=299.30n
let thcount3 = thcount3 + (thq3_2 gt vdd / 2)
meas tran thq3_3 find v(thq3) at=399.80n
let thcount3 = thcount3 + (thq3_3 gt vdd / 2)
meas tran thq3_4 find v(thq3) at=552.30n
let thcount3 = thcount3 + (thq3_4 gt vdd / 2)
meas tran thq3_5 find v(thq3) at=704.80n
let thcount3 = thcount3 + (thq3_5 gt vdd / 2)
meas tran thq3_6 find v(thq3) at=857.30n
let thcount3 = thcount3 + (thq3_6 gt vdd / 2)
meas tran thq3_7 find v(thq3) at=1009.80n
let thcount3 = thcount3 + (thq3_7 gt vdd / 2)
meas tran thq3_8 find v(thq3) at=1110.30n
let thcount3 = thcount3 + (thq3_8 gt vdd / 2)
meas tran thq3_9 find v(thq3) at=1210.80n
let thcount3 = thcount3 + (thq3_9 gt vdd / 2)
meas tran thq3_10 find v(thq3) at=1311.30n
let thcount3 = thcount3 + (thq3_10 gt vdd / 2)
meas tran thq3_11 find v(thq3) at=1411.80n
let thcount3 = thcount3 + (thq3_11 gt vdd / 2)
meas tran thq3_12 find v(thq3) at=1512.30n
let thcount3 = thcount3 + (thq3_12 gt vdd / 2)
meas tran thq3_13 find v(thq3) at=1612.80n
let thcount3 = thcount3 + (thq3_13 gt vdd / 2)
let thok3 = (thq3_0 lt vdd / 2) & (thq3_13 gt vdd / 2)
let thr4 = 147.8462 - thcount3 * 7.692308
let thcount4 = 0
meas tran thq4_0 find v(thq4) at=98.30n
let thcount4 = thcount4 + (thq4_0 gt vdd / 2)
meas tran thq4_1 find v(thq4) at=198.80n
let thcount4 = thcount4 + (thq4_1 gt vdd / 2)
meas tran thq4_2 find v(thq4) at=299.30n
let thcount4 = thcount4 + (thq4_2 gt vdd / 2)
meas tran thq4_3 find v(thq4) at=399.80n
let thcount4 = thcount4 + (thq4_3 gt vdd / 2)
meas tran thq4_4 find v(thq4) at=552.30n
let thcount4 = thcount4 + (thq4_4 gt vdd / 2)
meas tran thq4_5 find v(thq4) at=704.80n
let thcount4 = thcount4 + (thq4_5 gt vdd / 2)
meas tran thq4_6 find v(thq4) at=857.30n
let thcount4 = thcount4 + (thq4_6 gt vdd / 2)
meas tran thq4_7 find v(thq4) at=1009.80n
let thcount4 = thcount4 + (thq4_7 gt vdd / 2)
meas tran thq4_8 find v(thq4) at=1110.30n
let thcount4 = thcount4 + (thq4_8 gt vdd / 2)
meas tran thq4_9 find v(thq4) at=1210.80n
let thcount4 = thcount4 + (thq4_9 gt vdd / 2)
meas tran thq4_10 find v(thq4) at=1311.30n
let thcount4 = thcount4 + (thq4_10 gt vdd / 2)
meas tran thq4_11 find v(thq4) at=1411.80n
let thcount4 = thcount4 + (thq4_11 gt vdd / 2)
meas tran thq4_12 find v(thq4) at=1512.30n
let thcount4 = thcount4 + (thq4_12 gt vdd / 2)
meas tran thq4_13 find v(thq4) at=1612.80n
let thcount4 = thcount4 + (thq4_13 gt vdd / 2)
let thok4 = (thq4_0 lt vdd / 2) & (thq4_13 gt vdd / 2)
let thr5 = 335.8462 - thcount4 * 7.692308
let thcount5 = 0
meas tran thq5_0 find v(thq5) at=98.30n
let thcount5 = thcount5 + (thq5_0 gt vdd / 2)
meas tran thq5_1 find v(thq5) at=198.80n
let thcount5 = thcount5 + (thq5_1 gt vdd / 2)
meas tran thq5_2 find v(thq5) at=299.30n
let thcount5 = thcount5 + (thq5_2 gt vdd / 2)
meas tran thq5_3 find v(thq5) at=399.80n
let thcount5 = thcount5 + (thq5_3 gt vdd / 2)
meas tran thq5_4 find v(thq5) at=552.30n
let thcount5 = thcount5 + (thq5_4 gt vdd / 2)
meas tran thq5_5 find v(thq5) at=704.80n
let thcount5 = thcount5 + (thq5_5 gt vdd / 2)
meas tran thq5_6 find v(thq5) at=857.30n
let thcount5 = thcount5 + (thq5_6 gt vdd / 2)
meas tran thq5_7 find v(thq5) at=1009.80n
let thcount5 = thcount5 + (thq5_7 gt vdd / 2)
meas tran thq5_8 find v(thq5) at=1110.30n
let thcount5 = thcount5 + (thq5_8 gt vdd / 2)
meas tran thq5_9 find v(thq5) at=1210.80n
let thcount5 = thcount5 + (thq5_9 gt vdd / 2)
meas tran thq5_10 find v(thq5) at=1311.30n
let thcount5 = thcount5 + (thq5_10 gt vdd / 2)
meas tran thq5_11 find v(thq5) at=1411.80n
let thcount5 = thcount5 + (thq5_11 gt vdd / 2)
meas tran thq5_12 find v(thq5) at=1512.30n
let thcount5 = thcount5 + (thq5_12 gt vdd / 2)
meas tran thq5_13 find v(thq5) at=1612.80n
let thcount5 = thcount5 + (thq5_13 gt vdd / 2)
let thok5 = (thq5_0 lt vdd / 2) & (thq5_13 gt vdd / 2)
let thr6 = 523.8462 - thcount5 * 7.692308

* FIGURES
echo "gain = $&gain"
echo "settle_ns = $&settle_ns"
echo "cal_step_lsb = $&cal_step_lsb"
echo "cal_residue_max_v = $&cal_residue_max_v"
if thok0
  echo "thr1 = $&thr1"
end
if thok1
  echo "thr2 = $&thr2"
end
if thok2
  echo "thr3 = $&thr3"
end
if thok3
  echo "thr4 = $&thr4"
end
if thok4
  echo "thr5 = $&thr5"
end
if thok5
  echo "thr6 = $&thr6"
end
.endc
.end
