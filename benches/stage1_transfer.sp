Brolift stage-1 residue transfer for the start coefficients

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
Xref vrefp vrefn vcm 0 brolift_refdecap

* INPUT
* A slow ramp from -0.3 to +0.3 V differential across D1 = -1, 0 and +1. It moves 0.24 mV/ns, so a
* 0.5 ns error in the sampling instant costs 0.12 mV, and each conversion takes the input at the fall of p1e.
Vinp inp_s 0 pwl(0 0.75 0.4u 0.75 2.9u 1.05)
Vinn inn_s 0 pwl(0 1.05 0.4u 1.05 2.9u 0.75)
Rinp inp_s vinp 25
Rinn inn_s vinn 25

* CLOCK, POWER-DOWN AND PRESET
Vphi1 phi1_s 0 pulse(0 {vdd} 0 0.5n 0.5n 47.5n 100n)
Vphi2 phi2_s 0 pulse(0 {vdd} 50n 0.5n 0.5n 47.5n 100n)
Rphi1 phi1_s phi1 50
Rphi2 phi2_s phi2 50
Vpd pd_s 0 0
Rpd pd_s pd 50
Vpre pre_s 0 pwl(0 {vdd} 200n {vdd} 200.5n 0)
Rpre pre_s preset 50
Vlow low_s 0 0
Rlow low_s low 50

* CLOCKS, BIAS AND LADDER
Xclk phi1 phi2 pd p1 p1b p1e p1eb p2 p2b p2e p2eb cka ckb vdda 0 brolift_clkgen
Xbias pd ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdda 0 brolift_bias
Xlad vrefp vrefn pd t065 t070 t075 t080 t085 t090 t095 t100 t105 t110 t115 vdda 0 brolift_ladder

* STAGE 1, CALIBRATION INPUTS LOW
Xs1 vinp vinn resp resn vrefp vrefn vcm t065 t075 t085 t095 t105 t115
+ p1 p1b p1e p1eb p2 cka pd preset ib1 low low low
+ low low low low low low low
+ low low low low low low
+ d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 vdda 0 brolift_stage1

* STAGE 2 AND THE STAGE-3 SAMPLING LOAD
Xs2 resp resn r2p r2n vrefp vrefn vcm t080 t100 p2 p2b p2e p2eb p1 p1b ckb pd preset ib2 d2_1 d2_0 vdda 0 brolift_stage15 csample=250f
XC3p r2p 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XC3n r2n 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7

.control
set num_threads=1
option klu
tran 0.5n 2.9u 0 2n
let vdd = v(vdda)[0]
let vin = v(vinp) - v(vinn)
let vres = v(resp) - v(resn)
let d1 = (v(d1_0) gt vdd/2) + (v(d1_1) gt vdd/2) + (v(d1_2) gt vdd/2) + (v(d1_3) gt vdd/2) + (v(d1_4) gt vdd/2) + (v(d1_5) gt vdd/2) - 3

* CONVERSIONS
* The sample is taken when p1e falls; the residue is read where stage 2 samples it, at the fall of p2e.
let k = 5
while k le 28
  meas tran ts when v(p1e)=$&vdd/2 fall=$&k
  meas tran tr when v(p2e)=$&vdd/2 fall=$&k
  meas tran vs find vin at=$&ts
  meas tran rs find vres at=$&tr
  meas tran ds find d1 at=$&tr
  echo "transfer_point $&vs $&rs $&ds"
  let k = k + 1
end
.endc
.end
