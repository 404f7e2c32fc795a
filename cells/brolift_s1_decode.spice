.subckt brolift_s1_decode trk sumb rsta en enb h_b1 h_b2 h_b3 h_b4 h_b5 h_b6 h_b7 h_c8 h_c4 h_c2 h_c1 h_st
+ p1 p1b p1e p2 preset pd cal cal_step cal_down cal_level6 cal_level5 cal_level4 cal_level3 cal_level2
+ cal_level1 cal_level0 cal_d1_5 cal_d1_4 cal_d1_3 cal_d1_2 cal_d1_1 cal_d1_0 d1_5 d1_4 d1_3 d1_2 d1_1 d1_0
+ vdda vssa

* The gates use L = 0.25 um, which leaks a tenth as much as minimum length at 125 C and
* has nanoseconds to spare. The outputs drive the gates of the drawn stage-1 MDAC.

* TRACKING ENABLE
* The input switches stay open in calibration.
XMtrk_pa trk_x p1b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tracking gate, series pull-up
XMtrk_pb trk cal trk_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tracking gate, series pull-up
XMtrk_na trk p1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tracking gate
XMtrk_nb trk cal vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tracking gate

* SUMMING-NODE SWITCH ENABLE
* Opened by p1e, 0.5 ns ahead of the bottom plates, so the sample is taken at the summing
* nodes. PD and PRESET hold them at vsum, so they wake up charged to it.
XMsumb_pa sumb_x p1e vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NOR, series pull-up
XMsumb_pb sumb_y pd sumb_x vdda sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NOR, series pull-up
XMsumb_pc sumb preset sumb_y vdda sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NOR, series pull-up
XMsumb_na sumb p1e vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMsumb_nb sumb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMsumb_nc sumb preset vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR

* FEEDBACK CAPACITOR RESET ENABLE
* CF is reset in p1 and held in PRESET while the bias starts.
XMrsta_pa rsta_x p1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMrsta_pb rsta preset rsta_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMrsta_na rsta p1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMrsta_nb rsta preset vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR

* DRIVE ENABLE
* The DAC drivers run in p2 only, so a held decision never reaches the array while it
* samples. Calibration drives the level in p1 as well, and PD parks every plate on a
* reference.
XMencal_na encal p1 encal_x vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMencal_nb encal_x cal vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMencal_pa encal p1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMencal_pb encal cal vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMenamp_pa enamp_x p2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMenamp_pb enamp pd enamp_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMenamp_na enamp p2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMenamp_nb enamp pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMen_na en encal en_x vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMen_nb en_x enamp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMen_pa en encal vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMen_pb en enamp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMenb_n enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMenb_p enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter

* DECISION SELECT
XMcalb_n calb cal vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMcalb_p calb cal vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMha0_n1 ha0 cal cal_d1_0 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ decision mux
XMha0_p1 ha0 calb cal_d1_0 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ decision mux
XMha0_n0 ha0 calb d1_0 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ decision mux
XMha0_p0 ha0 cal d1_0 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ decision mux
XMha1_n1 ha1 cal cal_d1_1 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ decision mux
XMha1_p1 ha1 calb cal_d1_1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ decision mux
XMha1_n0 ha1 calb d1_1 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ decision mux
XMha1_p0 ha1 cal d1_1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ decision mux
XMha2_n1 ha2 cal cal_d1_2 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ decision mux
XMha2_p1 ha2 calb cal_d1_2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ decision mux
XMha2_n0 ha2 calb d1_2 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ decision mux
XMha2_p0 ha2 cal d1_2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ decision mux
XMha3_n1 ha3 cal cal_d1_3 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ decision mux
XMha3_p1 ha3 calb cal_d1_3 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ decision mux
XMha3_n0 ha3 calb d1_3 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ decision mux
XMha3_p0 ha3 cal d1_3 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ decision mux
XMha4_n1 ha4 cal cal_d1_4 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ decision mux
XMha4_p1 ha4 calb cal_d1_4 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ decision mux
XMha4_n0 ha4 calb d1_4 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ decision mux
XMha4_p0 ha4 cal d1_4 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ decision mux
XMha5_n1 ha5 cal cal_d1_5 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ decision mux
XMha5_p1 ha5 calb cal_d1_5 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ decision mux
XMha5_n0 ha5 calb d1_5 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ decision mux
XMha5_p0 ha5 cal d1_5 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ decision mux

* LEVEL DECODE
XMl6b_n l6b cal_level6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMl6b_p l6b cal_level6 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMl5b_n l5b cal_level5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMl5b_p l5b cal_level5 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMo54_pa o54_x cal_level5 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMo54_pb o54 cal_level4 o54_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMo54_na o54 cal_level5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMo54_nb o54 cal_level4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMa54_na a54 cal_level5 a54_x vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMa54_nb a54_x cal_level4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMa54_pa a54 cal_level5 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMa54_pb a54 cal_level4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMt1_na t1 l6b t1_x vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ level at least 16, series pull-down
XMt1_nb t1_x o54 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ level at least 16, series pull-down
XMt1_pa t1 l6b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ level at least 16
XMt1_pb t1 o54 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ level at least 16
XMt2b_pa t2b_x cal_level6 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMt2b_pb t2b cal_level5 t2b_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMt2b_na t2b cal_level6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMt2b_nb t2b cal_level5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMt2_n t2 t2b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ level at least 32
XMt2_p t2 t2b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ level at least 32
XMt3_na t3 l6b t3_x vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ level at least 48, series pull-down
XMt3_nb t3_x a54 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ level at least 48, series pull-down
XMt3_pa t3 l6b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ level at least 48
XMt3_pb t3 a54 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ level at least 48
XMt5_pa t5_x l6b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ level at least 80, series pull-up
XMt5_pb t5 o54 t5_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ level at least 80, series pull-up
XMt5_na t5 l6b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ level at least 80
XMt5_nb t5 o54 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ level at least 80
XMt6_pa t6_x l6b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ level at least 96, series pull-up
XMt6_pb t6 l5b t6_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ level at least 96, series pull-up
XMt6_na t6 l6b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ level at least 96
XMt6_nb t6 l5b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ level at least 96
XMt7_pa t7_x l6b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ level at least 112, series pull-up
XMt7_pb t7 a54 t7_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ level at least 112, series pull-up
XMt7_na t7 l6b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ level at least 112
XMt7_nb t7 a54 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ level at least 112

* PLATE SELECT
* h is the sampling-phase level while p1 is high and the amplification-phase value
* otherwise, so it is already stable when p2 rises.
XMh_b1_n1 h_b1 p1 t1 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux
XMh_b1_p1 h_b1 p1b t1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux
XMh_b1_n0 h_b1 p1b ha0 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux
XMh_b1_p0 h_b1 p1 ha0 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux
XMh_b2_n1 h_b2 p1 t2 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux
XMh_b2_p1 h_b2 p1b t2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux
XMh_b2_n0 h_b2 p1b ha1 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux
XMh_b2_p0 h_b2 p1 ha1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux
XMh_b3_n1 h_b3 p1 t3 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux
XMh_b3_p1 h_b3 p1b t3 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux
XMh_b3_n0 h_b3 p1b ha2 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux
XMh_b3_p0 h_b3 p1 ha2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux
XMh_b4_n1 h_b4 p1 cal_level6 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux
XMh_b4_p1 h_b4 p1b cal_level6 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux
XMh_b4_n0 h_b4 p1b ha3 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux
XMh_b4_p0 h_b4 p1 ha3 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux
XMh_b5_n1 h_b5 p1 t5 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux
XMh_b5_p1 h_b5 p1b t5 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux
XMh_b5_n0 h_b5 p1b ha4 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux
XMh_b5_p0 h_b5 p1 ha4 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux
XMh_b6_n1 h_b6 p1 t6 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux
XMh_b6_p1 h_b6 p1b t6 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux
XMh_b6_n0 h_b6 p1b ha5 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux
XMh_b6_p0 h_b6 p1 ha5 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux
XMh_b7_n1 h_b7 p1 t7 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux, fixed high in p2
XMh_b7_p1 h_b7 p1b t7 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux, fixed high in p2
XMh_b7_n0 h_b7 p1b vdda vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux, fixed high in p2
XMh_b7_p0 h_b7 p1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux, fixed high in p2
XMh_c8_n1 h_c8 p1 cal_level3 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux, fixed low in p2
XMh_c8_p1 h_c8 p1b cal_level3 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux, fixed low in p2
XMh_c8_n0 h_c8 p1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux, fixed low in p2
XMh_c8_p0 h_c8 p1 vssa vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux, fixed low in p2
XMh_c4_n1 h_c4 p1 cal_level2 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux, fixed low in p2
XMh_c4_p1 h_c4 p1b cal_level2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux, fixed low in p2
XMh_c4_n0 h_c4 p1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux, fixed low in p2
XMh_c4_p0 h_c4 p1 vssa vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux, fixed low in p2
XMh_c2_n1 h_c2 p1 cal_level1 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux, fixed low in p2
XMh_c2_p1 h_c2 p1b cal_level1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux, fixed low in p2
XMh_c2_n0 h_c2 p1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux, fixed low in p2
XMh_c2_p0 h_c2 p1 vssa vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux, fixed low in p2
XMh_c1_n1 h_c1 p1 cal_level0 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux, fixed low in p2
XMh_c1_p1 h_c1 p1b cal_level0 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux, fixed low in p2
XMh_c1_n0 h_c1 p1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux, fixed low in p2
XMh_c1_p0 h_c1 p1 vssa vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate mux, fixed low in p2

* STEP LEVEL
* h_st high puts the p-side step plates on VREFP. It is low in p1 and high in p2 with
* cal_step and cal_down high (residue lowered by the step), the reverse with cal_down low,
* and high in both phases without cal_step.
XMcdb_n cdb cal_down vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMcdb_p cdb cal_down vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMsts_na sts cal_step sts_x vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ step level in p1, series pull-down
XMsts_nb sts_x cal_down vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ step level in p1, series pull-down
XMsts_pa sts cal_step vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ step level in p1
XMsts_pb sts cal_down vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ step level in p1
XMsta_na sta cal_step sta_x vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ step level in p2, series pull-down
XMsta_nb sta_x cdb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ step level in p2, series pull-down
XMsta_pa sta cal_step vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ step level in p2
XMsta_pb sta cdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ step level in p2
XMh_st_n1 h_st p1 sts vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ step mux
XMh_st_p1 h_st p1b sts vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ step mux
XMh_st_n0 h_st p1b sta vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ step mux
XMh_st_p0 h_st p1 sta vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ step mux
.ends
