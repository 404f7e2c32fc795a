Brolift stage 1 against the input common mode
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
* One differential level a conversion about the common mode vincm, from mid-scale to near full
* scale and back, so the output common mode is seen with every size of residue.
Vinp inp_s 0 PWL(0 {vincm} 160n {vincm} 160.5n {vincm+0.15} 260n {vincm+0.15} 260.5n {vincm-0.15}
+ 360n {vincm-0.15} 360.5n {vincm+0.3} 460n {vincm+0.3} 460.5n {vincm-0.3} 560n {vincm-0.3}
+ 560.5n {vincm+0.375} 660n {vincm+0.375} 660.5n {vincm-0.375} 760n {vincm-0.375}
+ 760.5n {vincm+0.075} 860n {vincm+0.075} 860.5n {vincm-0.225})
Vinn inn_s 0 PWL(0 {vincm} 160n {vincm} 160.5n {vincm-0.15} 260n {vincm-0.15} 260.5n {vincm+0.15}
+ 360n {vincm+0.15} 360.5n {vincm-0.3} 460n {vincm-0.3} 460.5n {vincm+0.3} 560n {vincm+0.3}
+ 560.5n {vincm-0.375} 660n {vincm-0.375} 660.5n {vincm+0.375} 760n {vincm+0.375}
+ 760.5n {vincm-0.075} 860n {vincm-0.075} 860.5n {vincm+0.225})
Rinp inp_s vinp 25
Rinn inn_s vinn 25

* CLOCK, POWER-DOWN AND PRESET
Vphi1 phi1_s 0 PULSE(0 {vdd} 0 0.5n 0.5n 47.5n 100n)
Vphi2 phi2_s 0 PULSE(0 {vdd} 50n 0.5n 0.5n 48n 100n)
Rphi1 phi1_s phi1 50
Rphi2 phi2_s phi2 50
Vpd pd_s 0 0
Rpd pd_s pd 50
Vpre pre_s 0 PWL(0 {vdd} 100.5n {vdd} 101n 0)
Rpre pre_s preset 50
Vcal cal_s 0 0
Rcal cal_s cal 50

* CLOCKS, BIAS AND LADDER
Xclk phi1 phi2 pd p1 p1b p1e p1eb p2 p2b p2e p2eb cka ckb vdda 0 brolift_clkgen
Xbias pd ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdda 0 brolift_bias
Xlad vrefp vrefn pd t065 t070 t075 t080 t085 t090 t095 t100 t105 t110 t115 vdda 0 brolift_ladder

* STAGE 1 AND ITS LOAD
Xs1 vinp vinn resp resn vrefp vrefn vcm t065 t075 t085 t095 t105 t115
+ p1 p1b p1e p1eb p2 cka pd preset ib1 cal cal cal
+ cal cal cal cal cal cal cal
+ cal cal cal cal cal cal
+ d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 vdda 0 brolift_stage1
Xs2 resp resn r2p r2n vrefp vrefn vcm t080 t100 p2 p2b p2e p2eb p1 p1b ckb pd preset ib2 d2_1 d2_0 vdda 0 brolift_stage15 csample=250f
XC3p r2p 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XC3n r2n 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7

* THRESHOLD SEARCH
* A copy of each comparator on the same ladder and clocks finds its own threshold by halving.
* After each decision its differential input moves against the decision by a step that halves
* every period, 24 mV first, so nine decisions place the threshold to 0.1 mV within 48 mV of
* nominal. The stage-1 copies sit at vincm. The stage-2 copies sit at the live common mode of
* the stage-1 outputs, as they would in the converter, and start once PRESET has ended. The
* searching sources belong to the testbench only.
.param step0=24m
.param tstep=10n
.func halving(t0) {pow(0.5, floor((time - t0) / 100n))}
.func window(t0) {u(time - t0) * u(tstep - (time - t0 - 100n * floor((time - t0) / 100n)))}
.func against(q) {(q > 0.9) ? -1 : 1}

Bs1 0 x1 I={1p * step0 / tstep * halving(160n) * window(160n) * against(v(q1))}
Cx1 x1 0 1p
Rx1 x1 0 1e12
Bp1 thp1_s 0 V={vincm} + (-500m + v(x1)) / 2
Bn1 thn1_s 0 V={vincm} - (-500m + v(x1)) / 2
Rp1 thp1_s thp1 25
Rn1 thn1_s thn1 25
Xthr1 thp1 thn1 t065 t115 vcm p1 p1b p2 cka q1 qb1 vdda 0 brolift_s1_comparator
Cq1 q1 0 10f
Cqb1 qb1 0 10f

Bs2 0 x2 I={1p * step0 / tstep * halving(160n) * window(160n) * against(v(q2))}
Cx2 x2 0 1p
Rx2 x2 0 1e12
Bp2 thp2_s 0 V={vincm} + (-300m + v(x2)) / 2
Bn2 thn2_s 0 V={vincm} - (-300m + v(x2)) / 2
Rp2 thp2_s thp2 25
Rn2 thn2_s thn2 25
Xthr2 thp2 thn2 t075 t105 vcm p1 p1b p2 cka q2 qb2 vdda 0 brolift_s1_comparator
Cq2 q2 0 10f
Cqb2 qb2 0 10f

Bs3 0 x3 I={1p * step0 / tstep * halving(160n) * window(160n) * against(v(q3))}
Cx3 x3 0 1p
Rx3 x3 0 1e12
Bp3 thp3_s 0 V={vincm} + (-100m + v(x3)) / 2
Bn3 thn3_s 0 V={vincm} - (-100m + v(x3)) / 2
Rp3 thp3_s thp3 25
Rn3 thn3_s thn3 25
Xthr3 thp3 thn3 t085 t095 vcm p1 p1b p2 cka q3 qb3 vdda 0 brolift_s1_comparator
Cq3 q3 0 10f
Cqb3 qb3 0 10f

Bs4 0 x4 I={1p * step0 / tstep * halving(160n) * window(160n) * against(v(q4))}
Cx4 x4 0 1p
Rx4 x4 0 1e12
Bp4 thp4_s 0 V={vincm} + (100m + v(x4)) / 2
Bn4 thn4_s 0 V={vincm} - (100m + v(x4)) / 2
Rp4 thp4_s thp4 25
Rn4 thn4_s thn4 25
Xthr4 thp4 thn4 t095 t085 vcm p1 p1b p2 cka q4 qb4 vdda 0 brolift_s1_comparator
Cq4 q4 0 10f
Cqb4 qb4 0 10f

Bs5 0 x5 I={1p * step0 / tstep * halving(160n) * window(160n) * against(v(q5))}
Cx5 x5 0 1p
Rx5 x5 0 1e12
Bp5 thp5_s 0 V={vincm} + (300m + v(x5)) / 2
Bn5 thn5_s 0 V={vincm} - (300m + v(x5)) / 2
Rp5 thp5_s thp5 25
Rn5 thn5_s thn5 25
Xthr5 thp5 thn5 t105 t075 vcm p1 p1b p2 cka q5 qb5 vdda 0 brolift_s1_comparator
Cq5 q5 0 10f
Cqb5 qb5 0 10f

Bs6 0 x6 I={1p * step0 / tstep * halving(160n) * window(160n) * against(v(q6))}
Cx6 x6 0 1p
Rx6 x6 0 1e12
Bp6 thp6_s 0 V={vincm} + (500m + v(x6)) / 2
Bn6 thn6_s 0 V={vincm} - (500m + v(x6)) / 2
Rp6 thp6_s thp6 25
Rn6 thn6_s thn6 25
Xthr6 thp6 thn6 t115 t065 vcm p1 p1b p2 cka q6 qb6 vdda 0 brolift_s1_comparator
Cq6 q6 0 10f
Cqb6 qb6 0 10f

Bs7 0 x7 I={1p * step0 / tstep * halving(210n) * window(210n) * against(v(q7))}
Cx7 x7 0 1p
Rx7 x7 0 1e12
Bp7 thp7_s 0 V=(v(resp) + v(resn)) / 2 + (200m + v(x7)) / 2
Bn7 thn7_s 0 V=(v(resp) + v(resn)) / 2 - (200m + v(x7)) / 2
Rp7 thp7_s thp7 25
Rn7 thn7_s thn7 25
Xthr7 thp7 thn7 t100 t080 ckb q7 qb7 vdda 0 brolift_comparator
Cq7 q7 0 5f
Cqb7 qb7 0 5f

Bs8 0 x8 I={1p * step0 / tstep * halving(210n) * window(210n) * against(v(q8))}
Cx8 x8 0 1p
Rx8 x8 0 1e12
Bp8 thp8_s 0 V=(v(resp) + v(resn)) / 2 + (-200m + v(x8)) / 2
Bn8 thn8_s 0 V=(v(resp) + v(resn)) / 2 - (-200m + v(x8)) / 2
Rp8 thp8_s thp8 25
Rn8 thn8_s thn8 25
Xthr8 thp8 thn8 t080 t100 ckb q8 qb8 vdda 0 brolift_comparator
Cq8 q8 0 5f
Cqb8 qb8 0 5f

.control
set num_threads=1
option klu
tran 1n 1020n

* OUTPUT COMMON MODE
* Read where stage 2 samples, at the end of each amplify phase. The reference loop starts from
* the replica diode when PRESET ends, and the converter gives no valid word for nine conversions
* after that, so the error is taken from the fifth conversion on.
let ocm = (v(resp) + v(resn)) / 2 - v(vcm)
let ocm_error = 0
let k = 1
while k le 9
  let tread = k * 100n + 97.5n
  meas tran ocm_now find ocm at=$&tread
  let ocm_now_mv = ocm_now * 1000
  echo "conversion $&k output common mode $&ocm_now_mv mV"
  if k ge 5
    if abs(ocm_now) gt ocm_error
      let ocm_error = abs(ocm_now)
    end
  end
  let k = k + 1
end
let ocm_error_mv = ocm_error * 1000
meas tran ocm_first find ocm at=197.5n
let ocm_first_mv = ocm_first * 1000

* THRESHOLDS
* A search that ends against its range has not found its threshold, and fails the row.
let nominal = vector(8)
let nominal[0] = -500
let nominal[1] = -300
let nominal[2] = -100
let nominal[3] = 100
let nominal[4] = 300
let nominal[5] = 500
let nominal[6] = 200
let nominal[7] = -200
let found = 1
let s1_margin = 1000
let s2_margin = 1000
let n = 1
while n le 8
  meas tran xend find v(x$&n) at=1019n
  if abs(xend) gt 47m
    let found = 0
  end
  let thr = nominal[n - 1] + xend * 1000
  let thr$&n = thr
  if n le 6
    let margin = 100 - abs(xend * 1000)
    if margin lt s1_margin
      let s1_margin = margin
    end
  else
    let margin = 200 - abs(xend * 1000)
    if margin lt s2_margin
      let s2_margin = margin
    end
  end
  let n = n + 1
end
if found eq 0
  echo "a threshold search ended against its range"
  let s1_margin = -999
  let s2_margin = -999
end

* FIGURES
echo "ocm_error_mv = $&ocm_error_mv"
echo "ocm_first_mv = $&ocm_first_mv"
echo "s1_margin_mv = $&s1_margin"
echo "s2_margin_mv = $&s2_margin"
echo "thr1 = $&thr1"
echo "thr2 = $&thr2"
echo "thr3 = $&thr3"
echo "thr4 = $&thr4"
echo "thr5 = $&thr5"
echo "thr6 = $&thr6"
echo "s2_thr_high = $&thr7"
echo "s2_thr_low = $&thr8"
.endc
.end
