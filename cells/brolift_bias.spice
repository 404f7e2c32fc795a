.subckt brolift_bias pd ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdda vssa

* BETA MULTIPLIER CORE
* Constant gm: Iref = 2/(un Cox (W/L)1 R^2) (1 - 1/sqrt(K))^2 with K = 4, about 10 uA at tt.
XM1 vn vn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode side, moderate inversion at 10 uA
XM2a vp vn ns vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4, four units of M1
XM2b vp vn ns vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K unit
XM2c vp vn ns vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K unit
XM2d vp vn ns vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K unit
XR1 ns rmid vssa sky130_fd_pr__res_high_po w=1 l=9.4 $ half of R, sets gm = 1/R scale
XR2 rmid vssa vssa sky130_fd_pr__res_high_po w=1 l=9.4 $ other half
XM3 vn vp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L = 1 for mirror accuracy, W for Vsg headroom at 1.62 V
XM4 vp vp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode, matched to M3

* START-UP
* Ms3 charges sx weakly while the core is dead, Ms1 then pulls vp low to inject current; once vn is up Ms2
* holds sx low. Ms3 is long so that its standing current stays near 0.1 uA. It is one device rather
* than two in series, because the floating node between two off devices was pulled far below VSSA by
* their channel charge when PD fell, which delayed the start pulse.
XMs3 sx pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, off in PD
XMs2 sx vn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong against Ms3 once vn > Vt
XMs1 vp sx vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vp down, so M3 feeds the diode side

* POWER-DOWN
XMpdp vp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS gates to VDDA in PD
XMpdn vn pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS gates to VSSA in PD
XMpds sx pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ start-up held off in PD
XMi1 pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PD inverter
XMi2 pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ PD inverter

* OUTPUT MIRRORS
* One PMOS a consumer, equal to M4, under a PMOS cascode whose gate sits one Vov below M4's Vsg, so each
* output holds 10 uA over its consumer's diode voltage.
XMcb vc vc vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L a quarter of M4: Vsg = Vt + 2 Vov
XMcbn vc vn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of M1 sinks 10 uA
XMcpd vc pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode gates off in PD
XMo1 o1 vp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stage 1 source
XMc1 ib1 vc o1 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stage 1 cascode
XMo2 o2 vp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stage 2 source
XMc2 ib2 vc o2 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stage 2 cascode
XMo3 o3 vp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stage 3 source
XMc3 ib3 vc o3 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stage 3 cascode
XMo4 o4 vp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stage 4 source
XMc4 ib4 vc o4 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stage 4 cascode
XMo5 o5 vp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stage 5 source
XMc5 ib5 vc o5 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stage 5 cascode
XMo6 o6 vp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stage 6 source
XMc6 ib6 vc o6 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stage 6 cascode
XMo7 o7 vp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stage 7 source
XMc7 ib7 vc o7 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stage 7 cascode

* DECOUPLING
XCp vp vdda sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ holds vp against supply steps, about 50 fF
Cw1 vp vssa 20f $ wire, mirror gate line to seven consumers
.ends
