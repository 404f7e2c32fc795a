Brolift stage-1 gain and calibration step under mismatch

* Stage 1 loaded by the real stage 2, as in the stage1 testbench, through two input conversions
* for the gain and six calibration conversions for the step, one clock each.
.include cells/brolift_stage1.spice
.include cells/brolift_mdac1.spice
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
* +50 mV in clock 2 and -50 mV in clock 3, both with D1 = 0, changed 75 ns into the clock before.
Vinp inp_s 0 PWL(0 0.9 175n 0.9 175.5n 0.925 275n 0.925 275.5n 0.875 375n 0.875 375.5n 0.9)
Vinn inn_s 0 PWL(0 0.9 175n 0.9 175.5n 0.875 275n 0.875 275.5n 0.925 375n 0.925 375.5n 0.9)
Rinp inp_s vinp 25
Rinn inn_s vinn 25

* CLOCK, POWER-DOWN AND PRESET
Vphi1 phi1_s 0 PULSE(0 {vdd} 0 0.5n 0.5n 47.5n 100n)
Vphi2 phi2_s 0 PULSE(0 {vdd} 50n 0.5n 0.5n 47.5n 100n)
Rphi1 phi1_s phi1 50
Rphi2 phi2_s phi2 50
Vpd pd_s 0 0
Rpd pd_s pd 50
Vpre pre_s 0 PWL(0 {vdd} 100.5n {vdd} 101n 0)
Rpre pre_s preset 50

* CALIBRATION CONTROLS
* Clocks 4 to 9 convert levels 1, 64 and 127 of the array, each plain and then with the step,
* added at level 1 and subtracted above. The controls change 1.5 ns before PHI1 rises.
Vcal cal_s 0 PWL(0 0 398.5n 0 399.0n {vdd})
Rcal cal_s cal 50
Vcal_step cal_step_s 0 PWL(0 0 498.5n 0 499.0n {vdd} 598.5n {vdd} 599.0n 0 698.5n 0 699.0n {vdd} 798.5n {vdd} 799.0n 0 898.5n 0 899.0n {vdd})
Rcal_step cal_step_s cal_step 50
Vcal_down cal_down_s 0 PWL(0 0 698.5n 0 699.0n {vdd} 798.5n {vdd} 799.0n 0 898.5n 0 899.0n {vdd})
Rcal_down cal_down_s cal_down 50
Vcal_level0 cal_level0_s 0 PWL(0 0 398.5n 0 399.0n {vdd} 598.5n {vdd} 599.0n 0 798.5n 0 799.0n {vdd})
Rcal_level0 cal_level0_s cal_level0 50
Vcal_level1 cal_level1_s 0 PWL(0 0 798.5n 0 799.0n {vdd})
Rcal_level1 cal_level1_s cal_level1 50
Vcal_level2 cal_level2_s 0 PWL(0 0 798.5n 0 799.0n {vdd})
Rcal_level2 cal_level2_s cal_level2 50
Vcal_level3 cal_level3_s 0 PWL(0 0 798.5n 0 799.0n {vdd})
Rcal_level3 cal_level3_s cal_level3 50
Vcal_level4 cal_level4_s 0 PWL(0 0 798.5n 0 799.0n {vdd})
Rcal_level4 cal_level4_s cal_level4 50
Vcal_level5 cal_level5_s 0 PWL(0 0 798.5n 0 799.0n {vdd})
Rcal_level5 cal_level5_s cal_level5 50
Vcal_level6 cal_level6_s 0 PWL(0 0 598.5n 0 599.0n {vdd})
Rcal_level6 cal_level6_s cal_level6 50
Vcal_d1_0 cal_d1_0_s 0 PWL(0 0 598.5n 0 599.0n {vdd})
Rcal_d1_0 cal_d1_0_s cal_d1_0 50
Vcal_d1_1 cal_d1_1_s 0 PWL(0 0 598.5n 0 599.0n {vdd})
Rcal_d1_1 cal_d1_1_s cal_d1_1 50
Vcal_d1_2 cal_d1_2_s 0 PWL(0 0 598.5n 0 599.0n {vdd})
Rcal_d1_2 cal_d1_2_s cal_d1_2 50
Vcal_d1_3 cal_d1_3_s 0 PWL(0 0 798.5n 0 799.0n {vdd})
Rcal_d1_3 cal_d1_3_s cal_d1_3 50
Vcal_d1_4 cal_d1_4_s 0 PWL(0 0 798.5n 0 799.0n {vdd})
Rcal_d1_4 cal_d1_4_s cal_d1_4 50
Vcal_d1_5 cal_d1_5_s 0 PWL(0 0 798.5n 0 799.0n {vdd})
Rcal_d1_5 cal_d1_5_s cal_d1_5 50

* CLOCKS, BIAS AND LADDER
Xclk phi1 phi2 pd p1 p1b p1e p1eb p2 p2b p2e p2eb cka ckb vdda 0 brolift_clkgen
Xbias pd ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdda 0 brolift_bias
Xlad vrefp vrefn pd t065 t070 t075 t080 t085 t090 t095 t100 t105 t110 t115 vdda 0 brolift_ladder

* STAGE 1
Xs1 vinp vinn resp resn vrefp vrefn vcm t065 t075 t085 t095 t105 t115
+ p1 p1b p1e p1eb p2 cka pd preset ib1 cal cal_step cal_down
+ cal_level6 cal_level5 cal_level4 cal_level3 cal_level2 cal_level1 cal_level0
+ cal_d1_5 cal_d1_4 cal_d1_3 cal_d1_2 cal_d1_1 cal_d1_0
+ d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 vdda 0 brolift_stage1

* STAGE 2
* The real stage 2 loads the residue. Its own output sees the 125 fF that stage 3 samples.
Xs2 resp resn r2p r2n vrefp vrefn vcm t080 t100 p2 p2b p2e p2eb p1 p1b ckb pd preset ib2 d2_1 d2_0 vdda 0 brolift_stage15 csample=250f
XC3p r2p 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XC3n r2n 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7

.control
set num_threads=1
option klu
save resp resn
tran 0.5n 1000n 0 2n

* RESIDUES
* Each is read 0.5 ns before PHI2 falls at the pins, at the end of its amplify phase.
linearize resp resn
let vres = resp - resn
let reads = vector(8)
let k = 0
while k < 8
  let index = floor(((k + 2) * 100n + 97.5n) / 0.5n + 0.5)
  let reads[k] = vres[index]
  let k = k + 1
end

* GAIN AND STEP
let gain = (reads[0] - reads[1]) / 0.1
let step_v = ((reads[3] - reads[2]) - (reads[5] - reads[4]) - (reads[7] - reads[6])) / 3
let cal_step_lsb = step_v / gain / 1.5625m
echo "gain = $&gain"
echo "cal_step_lsb = $&cal_step_lsb"
.endc
.end
