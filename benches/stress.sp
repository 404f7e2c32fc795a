Brolift device voltages of the stage-1 bootstraps at over-range input

* Both bootstraps of stage 1 track +1.05 FS and then -1.05 FS, so each meets both ends of the
* over-range input. PD rises in the middle of a tracking phase, with the gates boosted, and
* falls in the middle of another.
* The post script takes the terminal voltages of each device from the cell netlists, so every
* node of the bootstraps and of the clock generator is saved.

* SUPPLY
Vdd vdda 0 {vdd}

* INPUT
* +1.05 FS until 250 ns, -1.05 FS after
Vinp inp_s 0 PWL(0 1.32 250n 1.32 250.5n 0.48)
Vinn inn_s 0 PWL(0 0.48 250n 0.48 250.5n 1.32)
Rinp inp_s vinp 25
Rinn inn_s vinn 25

* CLOCK AND POWER-DOWN
* PD from 320 ns to 520 ns, both edges inside PHI1
Vphi1 phi1_s 0 PULSE(0 {vdd} 0.5n 0.5n 0.5n 47n 100n)
Vphi2 phi2_s 0 PULSE(0 {vdd} 50n 0.5n 0.5n 48n 100n)
Rphi1 phi1_s phi1 50
Rphi2 phi2_s phi2 50
Vpd pd_s 0 PWL(0 0 320n 0 320.5n {vdd} 520n {vdd} 520.5n 0)
Rpd pd_s pd 50

* CLOCKS
Xclk phi1 phi2 pd p1 p1b p1e p1eb p2 p2b p2e p2eb cka ckb vdda 0 brolift_clkgen
XCp1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ the other gates of stage 1 on p1, about 0.5 pF

* BOOTSTRAPS
* With calibration off, the tracking enable of stage 1 follows p1, so p1 clocks them here.
Xbootp vinp pb1 pb2 pb3 pb4 pb5 pb6 pb7 pc8 pc4 pc2 pc1 pc0 p1 pd vdda 0 brolift_bootstrap
Xbootn vinn nb1 nb2 nb3 nb4 nb5 nb6 nb7 nc8 nc4 nc2 nc1 nc0 p1 pd vdda 0 brolift_bootstrap

* ARRAY LOAD
* Each plate carries its share of the 128 Cu of a side, Cu = 7.8 fF.
XCpb1 pb1 0 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 16 Cu
XCpb2 pb2 0 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 16 Cu
XCpb3 pb3 0 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 16 Cu
XCpb4 pb4 0 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 16 Cu
XCpb5 pb5 0 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 16 Cu
XCpb6 pb6 0 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 16 Cu
XCpb7 pb7 0 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 16 Cu
XCpc8 pc8 0 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ 8 Cu
XCpc4 pc4 0 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80 $ 4 Cu
XCpc2 pc2 0 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65 $ 2 Cu
XCpc1 pc1 0 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ 1 Cu
XCpc0 pc0 0 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ 1 Cu
XCnb1 nb1 0 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 16 Cu
XCnb2 nb2 0 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 16 Cu
XCnb3 nb3 0 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 16 Cu
XCnb4 nb4 0 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 16 Cu
XCnb5 nb5 0 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 16 Cu
XCnb6 nb6 0 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 16 Cu
XCnb7 nb7 0 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 16 Cu
XCnc8 nc8 0 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ 8 Cu
XCnc4 nc4 0 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80 $ 4 Cu
XCnc2 nc2 0 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65 $ 2 Cu
XCnc1 nc1 0 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ 1 Cu
XCnc0 nc0 0 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ 1 Cu

* SAVED NODES
.save vdda phi1_s phi2_s pd_s phi1 phi2 pd inp_s inn_s vinp vinn
.save p1 p1b p1e p1eb p2 p2b p2e p2eb cka ckb
.save pb1 pb2 pb3 pb4 pb5 pb6 pb7 pc8 pc4 pc2 pc1 pc0
.save nb1 nb2 nb3 nb4 nb5 nb6 nb7 nc8 nc4 nc2 nc1 nc0
.save xbootp.top xbootp.bot xbootp.gate xbootp.gate_x xbootp.ctl xbootp.hold xbootp.hold_x
.save xbootp.on xbootp.onb xbootp.onb_x xbootp.pdb
.save xbootn.top xbootn.bot xbootn.gate xbootn.gate_x xbootn.ctl xbootn.hold xbootn.hold_x
.save xbootn.on xbootn.onb xbootn.onb_x xbootn.pdb
.save xclk.pdb xclk.vddg xclk.vssg xclk.a1 xclk.b1 xclk.c1 xclk.ci1 xclk.d11 xclk.d21 xclk.d31
.save xclk.d41 xclk.ma1_x xclk.mc1_x xclk.a2 xclk.b2 xclk.c2 xclk.ci2 xclk.d12 xclk.d22 xclk.d32
.save xclk.d42 xclk.ma2_x xclk.mc2_x

.control
set num_threads=1
* Gear integration and a 20 ps step, because the trapezoidal rule rings by tens of mV on the
* switching edges, which is as large as the margins this deck measures.
option klu method=gear
tran 0.02n 700n 0 0.02n
write stress.raw
.endc
.end
