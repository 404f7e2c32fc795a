.subckt brolift_mdac1 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pc8 pc4 pc2 pc1 pc0
+ nb1 nb2 nb3 nb4 nb5 nb6 nb7 nc8 nc4 nc2 nc1 nc0 resp resn vrefp vrefn vcm
+ p1 p2 preset pd ib sumb rsta en enb
+ h_b1 h_b2 h_b3 h_b4 h_b5 h_b6 h_b7 h_c8 h_c4 h_c2 h_c1 h_st vdda vssa

* ARRAYS
Xarrp sp pb1 pb2 pb3 pb4 pb5 pb6 pb7 pc8 pc4 pc2 pc1 pc0 pst resp vssa brolift_s1_array
Xarrn sn nb1 nb2 nb3 nb4 nb5 nb6 nb7 nc8 nc4 nc2 nc1 nc0 nst resn vssa brolift_s1_array

* SWITCHES AND DAC DRIVERS
Xsw sp sn resp resn vcm vsum vrefp vrefn pb1 pb2 pb3 pb4 pb5 pb6 pb7 pc8 pc4 pc2 pc1 pc0 pst
+ nb1 nb2 nb3 nb4 nb5 nb6 nb7 nc8 nc4 nc2 nc1 nc0 nst sumb rsta en enb
+ h_b1 h_b2 h_b3 h_b4 h_b5 h_b6 h_b7 h_c8 h_c4 h_c2 h_c1 h_st vdda vssa brolift_s1_switch

* AMPLIFIER
* ctl and cref bring out the CMFB control and its reference for the loop testbench only.
* The p-side summing node drives the inverting input, so resp rises with vinp.
Xota sn sp resp resn resp resn vcm vsum ctl cref p1 p2 preset pd ib vdda vssa brolift_s1_ota

.ends
