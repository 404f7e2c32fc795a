.subckt brolift_mdac1 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pc8 pc4 pc2 pc1 pc0
+ nb1 nb2 nb3 nb4 nb5 nb6 nb7 nc8 nc4 nc2 nc1 nc0 resp resn vrefp vrefn vcm
+ p1 p1b p1e p2 preset pd trk ib cal cal_step cal_down
+ cal_level6 cal_level5 cal_level4 cal_level3 cal_level2 cal_level1 cal_level0
+ cal_d1_5 cal_d1_4 cal_d1_3 cal_d1_2 cal_d1_1 cal_d1_0
+ d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 vdda vssa

* ARRAYS
Xarrp sp pb1 pb2 pb3 pb4 pb5 pb6 pb7 pc8 pc4 pc2 pc1 pc0 pst resp vssa brolift_s1_array
Xarrn sn nb1 nb2 nb3 nb4 nb5 nb6 nb7 nc8 nc4 nc2 nc1 nc0 nst resn vssa brolift_s1_array

* SWITCHES AND DAC DRIVERS
Xsw sp sn resp resn vcm vsum vrefp vrefn pb1 pb2 pb3 pb4 pb5 pb6 pb7 pc8 pc4 pc2 pc1 pc0 pst
+ nb1 nb2 nb3 nb4 nb5 nb6 nb7 nc8 nc4 nc2 nc1 nc0 nst p1 p1b p1e p2 preset pd trk
+ cal cal_step cal_down cal_level6 cal_level5 cal_level4 cal_level3 cal_level2 cal_level1 cal_level0
+ cal_d1_5 cal_d1_4 cal_d1_3 cal_d1_2 cal_d1_1 cal_d1_0 d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 vdda vssa brolift_s1_switch

* AMPLIFIER
* ctl and cref bring out the CMFB control and its reference for the loop testbench only.
* The p-side summing node drives the inverting input, so resp rises with vinp.
Xota sn sp resp resn resp resn vcm vsum ctl cref p1 p2 preset pd ib vdda vssa brolift_s1_ota

* WIRE LOADS
* Estimates until the cell is drawn, then the extraction replaces them.
Cwsp sp vssa 20f $ wire
Cwsn sn vssa 20f $ wire
Cwsum vsum vssa 10f $ wire
.ends
