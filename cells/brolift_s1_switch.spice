.subckt brolift_s1_switch sp sn resp resn vcm vsum vrefp vrefn pb1 pb2 pb3 pb4 pb5 pb6 pb7 pc8 pc4 pc2 pc1 pc0
+ pst nb1 nb2 nb3 nb4 nb5 nb6 nb7 nc8 nc4 nc2 nc1 nc0 nst sumb rsta en enb
+ h_b1 h_b2 h_b3 h_b4 h_b5 h_b6 h_b7 h_c8 h_c4 h_c2 h_c1 h_st vdda vssa

* The gates use L = 0.25 um, which leaks a tenth as much as minimum length at 125 C and
* has nanoseconds to spare.

* SUMMING-NODE SWITCHES
* IB alone charges the summing nodes after PD, about 0.6 us at ss_cold.
XMsum_n sum sumb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the 32 um of switch gates off about 0.6 ns after p1e at ss_cold
XMsum_p sum sumb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the two switches on, inside p1e
* Each switch is netlisted as the four 4 um fingers that the layout draws, because the kit bins
* a finger apart from one wide device. vsum reaches 0.78 V at 1.62 V and -40 C, where a low-Vt
* finger has 0.2 V of overdrive and its resistance doubles in 40 mV of top plate. While the
* bottom plates track a 4.9 MHz input, the top plates move by that resistance times the
* sampling current. Their channel charge kicks vsum, the tail's gate, when they open, which
* slows the residue's settling and limits their width.
XMsump_f1 sp sum vsum vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt, four make 16 um, 0.61 kohm at vsum at ss_cold: the top plates stay within about 10 mV of vsum at 4.9 MHz
XMsump_f2 sp sum vsum vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of XMsump_f1
XMsump_f3 sp sum vsum vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of XMsump_f1
XMsump_f4 sp sum vsum vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of XMsump_f1
XMsumn_f1 sn sum vsum vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMsump, equal charge injection on both sides
XMsumn_f2 sn sum vsum vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of XMsumn_f1
XMsumn_f3 sn sum vsum vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of XMsumn_f1
XMsumn_f4 sn sum vsum vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ finger of XMsumn_f1

* FEEDBACK CAPACITOR RESET
* The amplifier outputs sit at VCM during p1 and PRESET.
XMrst_n rst rsta vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 20 um reset gates
XMrst_p rst rsta vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the 20 um reset gates
XMrstb_n rstb rst vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the 40 um reset gates
XMrstb_p rstb rst vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the 40 um reset gates
XMrstpn resp rst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low-Vt transmission gate, about 300 ohm at VCM at 1.62 V and -40 C
XMrstpp resp rstb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low-Vt transmission gate, carries the pair-to-load current difference
XMrstnn resn rst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low-Vt transmission gate, about 300 ohm at VCM at 1.62 V and -40 C
XMrstnp resn rstb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low-Vt transmission gate, carries the pair-to-load current difference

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
* Held at VREFP on the p side unless h_st moves it between the phases.
XMhb_st_n hb_st h_st vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMhb_st_p hb_st h_st vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMrp_pst pst hb_st vrefp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 Cu
XMrn_pst pst hb_st vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 Cu
XMrn_nst nst h_st vrefn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 Cu
XMrp_nst nst h_st vrefp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 Cu
.ends
