.subckt brolift_s1_switch sp sn resp resn vcm vsum vrefp vrefn pb1 pb2 pb3 pb4 pb5 pb6 pb7 pc8 pc4 pc2 pc1 pc0
+ pst nb1 nb2 nb3 nb4 nb5 nb6 nb7 nc8 nc4 nc2 nc1 nc0 nst p1 p1b
+ p1e p2 preset pd trk cal cal_step cal_down cal_level6 cal_level5 cal_level4 cal_level3 cal_level2 cal_level1 cal_level0 cal_d1_5
+ cal_d1_4 cal_d1_3 cal_d1_2 cal_d1_1 cal_d1_0 d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 vdda vssa

* The gates use L = 0.25 um, which leaks a tenth as much as minimum length at 125 C and
* has nanoseconds to spare.

* TRACKING ENABLE
* The input switches stay open in calibration.
XMtrk_pa trk_x p1b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tracking gate, series pull-up
XMtrk_pb trk cal trk_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tracking gate, series pull-up
XMtrk_na trk p1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tracking gate
XMtrk_nb trk cal vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tracking gate

* SUMMING-NODE SWITCHES
* Opened by p1e, 0.5 ns ahead of the bottom plates, so the sample is taken here. PD and
* PRESET hold the summing nodes at vsum, so they wake up charged to it. IB alone charges them,
* about 0.3 us at ss_cold.
XMsumb_pa sumb_x p1e vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NOR, series pull-up
XMsumb_pb sumb_y pd sumb_x vdda sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NOR, series pull-up
XMsumb_pc sumb preset sumb_y vdda sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NOR, series pull-up
XMsumb_na sumb p1e vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMsumb_nb sumb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMsumb_nc sumb preset vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMsum_n sum sumb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the two switches
XMsum_p sum sumb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the two switches
XMsump sp sum vsum vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt for 1.62 V and -40 C, settles the summing node well inside p1
XMsumn sn sum vsum vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMsump, equal charge injection on both sides

* FEEDBACK CAPACITOR RESET
* The amplifier outputs sit at VCM during p1 and PRESET, which resets CF and holds the
* outputs while the bias starts.
XMrsta_pa rsta_x p1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMrsta_pb rsta preset rsta_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMrsta_na rsta p1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMrsta_nb rsta preset vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMrst_n rst rsta vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 20 um reset gates
XMrst_p rst rsta vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the 20 um reset gates
XMrstb_n rstb rst vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the 40 um reset gates
XMrstb_p rstb rst vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the 40 um reset gates
XMrstpn resp rst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low-Vt transmission gate, about 300 ohm at VCM at 1.62 V and -40 C
XMrstpp resp rstb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low-Vt transmission gate, carries the pair-to-load current difference
XMrstnn resn rst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low-Vt transmission gate, about 300 ohm at VCM at 1.62 V and -40 C
XMrstnp resn rstb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low-Vt transmission gate, carries the pair-to-load current difference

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

* DAC DRIVERS
* On the p side a high select puts the plate on VREFP, on the n side on VREFN.
XMx_b1_na x_b1 en x_b1_x vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMx_b1_nb x_b1_x h_b1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMx_b1_pa x_b1 en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMx_b1_pb x_b1 h_b1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMy_b1_pa y_b1_x enb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMy_b1_pb y_b1 h_b1 y_b1_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMy_b1_na y_b1 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMy_b1_nb y_b1 h_b1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMxn_b1_n xn_b1 x_b1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMxn_b1_p xn_b1 x_b1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMyn_b1_n yn_b1 y_b1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMyn_b1_p yn_b1 y_b1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMrp_pb1 pb1 x_b1 vrefp vdda sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMrn_pb1 pb1 y_b1 vrefn vssa sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMrn_nb1 nb1 xn_b1 vrefn vssa sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMrp_nb1 nb1 yn_b1 vrefp vdda sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMx_b2_na x_b2 en x_b2_x vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMx_b2_nb x_b2_x h_b2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMx_b2_pa x_b2 en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMx_b2_pb x_b2 h_b2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMy_b2_pa y_b2_x enb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMy_b2_pb y_b2 h_b2 y_b2_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMy_b2_na y_b2 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMy_b2_nb y_b2 h_b2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMxn_b2_n xn_b2 x_b2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMxn_b2_p xn_b2 x_b2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMyn_b2_n yn_b2 y_b2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMyn_b2_p yn_b2 y_b2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMrp_pb2 pb2 x_b2 vrefp vdda sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMrn_pb2 pb2 y_b2 vrefn vssa sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMrn_nb2 nb2 xn_b2 vrefn vssa sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMrp_nb2 nb2 yn_b2 vrefp vdda sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMx_b3_na x_b3 en x_b3_x vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMx_b3_nb x_b3_x h_b3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMx_b3_pa x_b3 en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMx_b3_pb x_b3 h_b3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMy_b3_pa y_b3_x enb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMy_b3_pb y_b3 h_b3 y_b3_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMy_b3_na y_b3 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMy_b3_nb y_b3 h_b3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMxn_b3_n xn_b3 x_b3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMxn_b3_p xn_b3 x_b3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMyn_b3_n yn_b3 y_b3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMyn_b3_p yn_b3 y_b3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMrp_pb3 pb3 x_b3 vrefp vdda sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMrn_pb3 pb3 y_b3 vrefn vssa sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMrn_nb3 nb3 xn_b3 vrefn vssa sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMrp_nb3 nb3 yn_b3 vrefp vdda sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMx_b4_na x_b4 en x_b4_x vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMx_b4_nb x_b4_x h_b4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMx_b4_pa x_b4 en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMx_b4_pb x_b4 h_b4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMy_b4_pa y_b4_x enb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMy_b4_pb y_b4 h_b4 y_b4_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMy_b4_na y_b4 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMy_b4_nb y_b4 h_b4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMxn_b4_n xn_b4 x_b4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMxn_b4_p xn_b4 x_b4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMyn_b4_n yn_b4 y_b4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMyn_b4_p yn_b4 y_b4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMrp_pb4 pb4 x_b4 vrefp vdda sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMrn_pb4 pb4 y_b4 vrefn vssa sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMrn_nb4 nb4 xn_b4 vrefn vssa sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMrp_nb4 nb4 yn_b4 vrefp vdda sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMx_b5_na x_b5 en x_b5_x vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMx_b5_nb x_b5_x h_b5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMx_b5_pa x_b5 en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMx_b5_pb x_b5 h_b5 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMy_b5_pa y_b5_x enb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMy_b5_pb y_b5 h_b5 y_b5_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMy_b5_na y_b5 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMy_b5_nb y_b5 h_b5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMxn_b5_n xn_b5 x_b5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMxn_b5_p xn_b5 x_b5 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMyn_b5_n yn_b5 y_b5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMyn_b5_p yn_b5 y_b5 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMrp_pb5 pb5 x_b5 vrefp vdda sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMrn_pb5 pb5 y_b5 vrefn vssa sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMrn_nb5 nb5 xn_b5 vrefn vssa sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMrp_nb5 nb5 yn_b5 vrefp vdda sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMx_b6_na x_b6 en x_b6_x vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMx_b6_nb x_b6_x h_b6 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMx_b6_pa x_b6 en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMx_b6_pb x_b6 h_b6 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMy_b6_pa y_b6_x enb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMy_b6_pb y_b6 h_b6 y_b6_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMy_b6_na y_b6 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMy_b6_nb y_b6 h_b6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMxn_b6_n xn_b6 x_b6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMxn_b6_p xn_b6 x_b6 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMyn_b6_n yn_b6 y_b6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMyn_b6_p yn_b6 y_b6 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMrp_pb6 pb6 x_b6 vrefp vdda sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMrn_pb6 pb6 y_b6 vrefn vssa sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMrn_nb6 nb6 xn_b6 vrefn vssa sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMrp_nb6 nb6 yn_b6 vrefp vdda sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMx_b7_na x_b7 en x_b7_x vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMx_b7_nb x_b7_x h_b7 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMx_b7_pa x_b7 en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMx_b7_pb x_b7 h_b7 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMy_b7_pa y_b7_x enb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMy_b7_pb y_b7 h_b7 y_b7_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMy_b7_na y_b7 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMy_b7_nb y_b7 h_b7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMxn_b7_n xn_b7 x_b7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMxn_b7_p xn_b7 x_b7 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMyn_b7_n yn_b7 y_b7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMyn_b7_p yn_b7 y_b7 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMrp_pb7 pb7 x_b7 vrefp vdda sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMrn_pb7 pb7 y_b7 vrefn vssa sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMrn_nb7 nb7 xn_b7 vrefn vssa sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMrp_nb7 nb7 yn_b7 vrefp vdda sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 Cu, about 1 kohm for 16 Cu at ss
XMx_c8_na x_c8 en x_c8_x vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMx_c8_nb x_c8_x h_c8 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMx_c8_pa x_c8 en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMx_c8_pb x_c8 h_c8 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMy_c8_pa y_c8_x enb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMy_c8_pb y_c8 h_c8 y_c8_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMy_c8_na y_c8 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMy_c8_nb y_c8 h_c8 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMxn_c8_n xn_c8 x_c8 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMxn_c8_p xn_c8 x_c8 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMyn_c8_n yn_c8 y_c8 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMyn_c8_p yn_c8 y_c8 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMrp_pc8 pc8 x_c8 vrefp vdda sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 Cu, about 1 kohm for 16 Cu at ss
XMrn_pc8 pc8 y_c8 vrefn vssa sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 Cu, about 1 kohm for 16 Cu at ss
XMrn_nc8 nc8 xn_c8 vrefn vssa sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 Cu, about 1 kohm for 16 Cu at ss
XMrp_nc8 nc8 yn_c8 vrefp vdda sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 Cu, about 1 kohm for 16 Cu at ss
XMx_c4_na x_c4 en x_c4_x vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMx_c4_nb x_c4_x h_c4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMx_c4_pa x_c4 en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMx_c4_pb x_c4 h_c4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMy_c4_pa y_c4_x enb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMy_c4_pb y_c4 h_c4 y_c4_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMy_c4_na y_c4 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMy_c4_nb y_c4 h_c4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMxn_c4_n xn_c4 x_c4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMxn_c4_p xn_c4 x_c4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMyn_c4_n yn_c4 y_c4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMyn_c4_p yn_c4 y_c4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMrp_pc4 pc4 x_c4 vrefp vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 Cu, about 1 kohm for 16 Cu at ss
XMrn_pc4 pc4 y_c4 vrefn vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 Cu, about 1 kohm for 16 Cu at ss
XMrn_nc4 nc4 xn_c4 vrefn vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 Cu, about 1 kohm for 16 Cu at ss
XMrp_nc4 nc4 yn_c4 vrefp vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 Cu, about 1 kohm for 16 Cu at ss
XMx_c2_na x_c2 en x_c2_x vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMx_c2_nb x_c2_x h_c2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMx_c2_pa x_c2 en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMx_c2_pb x_c2 h_c2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMy_c2_pa y_c2_x enb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMy_c2_pb y_c2 h_c2 y_c2_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMy_c2_na y_c2 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMy_c2_nb y_c2 h_c2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMxn_c2_n xn_c2 x_c2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMxn_c2_p xn_c2 x_c2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMyn_c2_n yn_c2 y_c2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMyn_c2_p yn_c2 y_c2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMrp_pc2 pc2 x_c2 vrefp vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 Cu, about 1 kohm for 16 Cu at ss
XMrn_pc2 pc2 y_c2 vrefn vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 Cu, about 1 kohm for 16 Cu at ss
XMrn_nc2 nc2 xn_c2 vrefn vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 Cu, about 1 kohm for 16 Cu at ss
XMrp_nc2 nc2 yn_c2 vrefp vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 Cu, about 1 kohm for 16 Cu at ss
XMx_c1_na x_c1 en x_c1_x vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMx_c1_nb x_c1_x h_c1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMx_c1_pa x_c1 en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMx_c1_pb x_c1 h_c1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMy_c1_pa y_c1_x enb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMy_c1_pb y_c1 h_c1 y_c1_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMy_c1_na y_c1 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMy_c1_nb y_c1 h_c1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR
XMxn_c1_n xn_c1 x_c1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMxn_c1_p xn_c1 x_c1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMyn_c1_n yn_c1 y_c1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMyn_c1_p yn_c1 y_c1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMrp_pc1 pc1 x_c1 vrefp vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 Cu, about 1 kohm for 16 Cu at ss
XMrn_pc1 pc1 y_c1 vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1 Cu, about 1 kohm for 16 Cu at ss
XMrn_nc1 nc1 xn_c1 vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1 Cu, about 1 kohm for 16 Cu at ss
XMrp_nc1 nc1 yn_c1 vrefp vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 Cu, about 1 kohm for 16 Cu at ss
* The last unit of the split block stays low in every mode.
XMrn_pc0 pc0 en vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one Cu
XMrp_nc0 nc0 enb vrefp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one Cu

* STEP GROUP
* Held at VREFP on the p side in both phases. With cal_step the plate moves between the
* phases, VREFN to VREFP when cal_down is high (residue lowered by the step) and VREFP to
* VREFN otherwise.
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
XMhb_st_n hb_st h_st vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMhb_st_p hb_st h_st vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMrp_pst pst hb_st vrefp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 Cu
XMrn_pst pst hb_st vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 Cu
XMrn_nst nst h_st vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 Cu
XMrp_nst nst h_st vrefp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 Cu
.ends
