Brolift stage-1 sub-ADC thresholds under mismatch

* Six comparators wired as in stage 1, on the real ladder and clock generator. Each sees its own
* slow ramp across its threshold, so one run finds all six. A sample draws new devices, capacitors
* and ladder segments, so the spread of these thresholds is that of the stage-1 sub-ADC.

* SUPPLY AND REFERENCES
Vdd vdda 0 {vdd}
Vrp vrefp_s 0 1.3
Rrp vrefp_s vrefp 25
Vrn vrefn_s 0 0.5
Rrn vrefn_s vrefn 25
Vcm vcm_s 0 0.9
Rcm vcm_s vcm 25

* CLOCK AND POWER-DOWN
Vphi1 phi1_s 0 PULSE(0 {vdd} 0 0.5n 0.5n 47.5n 100n)
Vphi2 phi2_s 0 PULSE(0 {vdd} 50n 0.5n 0.5n 47.5n 100n)
Rphi1 phi1_s phi1 50
Rphi2 phi2_s phi2 50
Vpd pd_s 0 0
Rpd pd_s pd 50

Xclk phi1 phi2 pd p1 p1b p1e p1eb p2 p2b p2e p2eb cka ckb vdda 0 brolift_clkgen
Xlad vrefp vrefn pd t065 t070 t075 t080 t085 t090 t095 t100 t105 t110 t115 vdda 0 brolift_ladder

* RAMPS
* Each differential ramp rises 4 mV a clock over 31 decisions, from 64 mV under 0.97 of its
* nominal threshold to 56 mV over it. The decisions fall 48.5 ns into the clocks from the
* second on.
.param ramp_count = 31
.param ramp_step = 0.004
.param ramp_start = 148.5n
.param ramp_end = {ramp_start + (ramp_count - 1) * 100n}
.param ramp_span = {(ramp_count - 1) * ramp_step}
.csparam ramp_count = {ramp_count}
.csparam ramp_step_mv = {ramp_step * 1000}
.param low0 = -0.549
.param low1 = -0.355
.param low2 = -0.161
.param low3 = 0.033
.param low4 = 0.227
.param low5 = 0.421
.csparam low0 = {low0}
.csparam low1 = {low1}
.csparam low2 = {low2}
.csparam low3 = {low3}
.csparam low4 = {low4}
.csparam low5 = {low5}
Vrp0 rp0_s 0 PWL(0 {0.9 + low0 / 2} {ramp_start} {0.9 + low0 / 2} {ramp_end} {0.9 + (low0 + ramp_span) / 2})
Vrn0 rn0_s 0 PWL(0 {0.9 - low0 / 2} {ramp_start} {0.9 - low0 / 2} {ramp_end} {0.9 - (low0 + ramp_span) / 2})
Vrp1 rp1_s 0 PWL(0 {0.9 + low1 / 2} {ramp_start} {0.9 + low1 / 2} {ramp_end} {0.9 + (low1 + ramp_span) / 2})
Vrn1 rn1_s 0 PWL(0 {0.9 - low1 / 2} {ramp_start} {0.9 - low1 / 2} {ramp_end} {0.9 - (low1 + ramp_span) / 2})
Vrp2 rp2_s 0 PWL(0 {0.9 + low2 / 2} {ramp_start} {0.9 + low2 / 2} {ramp_end} {0.9 + (low2 + ramp_span) / 2})
Vrn2 rn2_s 0 PWL(0 {0.9 - low2 / 2} {ramp_start} {0.9 - low2 / 2} {ramp_end} {0.9 - (low2 + ramp_span) / 2})
Vrp3 rp3_s 0 PWL(0 {0.9 + low3 / 2} {ramp_start} {0.9 + low3 / 2} {ramp_end} {0.9 + (low3 + ramp_span) / 2})
Vrn3 rn3_s 0 PWL(0 {0.9 - low3 / 2} {ramp_start} {0.9 - low3 / 2} {ramp_end} {0.9 - (low3 + ramp_span) / 2})
Vrp4 rp4_s 0 PWL(0 {0.9 + low4 / 2} {ramp_start} {0.9 + low4 / 2} {ramp_end} {0.9 + (low4 + ramp_span) / 2})
Vrn4 rn4_s 0 PWL(0 {0.9 - low4 / 2} {ramp_start} {0.9 - low4 / 2} {ramp_end} {0.9 - (low4 + ramp_span) / 2})
Vrp5 rp5_s 0 PWL(0 {0.9 + low5 / 2} {ramp_start} {0.9 + low5 / 2} {ramp_end} {0.9 + (low5 + ramp_span) / 2})
Vrn5 rn5_s 0 PWL(0 {0.9 - low5 / 2} {ramp_start} {0.9 - low5 / 2} {ramp_end} {0.9 - (low5 + ramp_span) / 2})
Rrp0 rp0_s inp0 25
Rrn0 rn0_s inn0 25
Rrp1 rp1_s inp1 25
Rrn1 rn1_s inn1 25
Rrp2 rp2_s inp2 25
Rrn2 rn2_s inn2 25
Rrp3 rp3_s inp3 25
Rrn3 rn3_s inn3 25
Rrp4 rp4_s inp4 25
Rrn4 rn4_s inn4 25
Rrp5 rp5_s inp5 25
Rrn5 rn5_s inn5 25

* SUB-ADC
* Tap pairs as in stage 1. Each output drives a copy of the stage-1 decision load.
Xcmp0 inp0 inn0 t065 t115 vcm p1 p1b p2 cka q0 qb0 vdda 0 brolift_s1_comparator
Xcmp1 inp1 inn1 t075 t105 vcm p1 p1b p2 cka q1 qb1 vdda 0 brolift_s1_comparator
Xcmp2 inp2 inn2 t085 t095 vcm p1 p1b p2 cka q2 qb2 vdda 0 brolift_s1_comparator
Xcmp3 inp3 inn3 t095 t085 vcm p1 p1b p2 cka q3 qb3 vdda 0 brolift_s1_comparator
Xcmp4 inp4 inn4 t105 t075 vcm p1 p1b p2 cka q4 qb4 vdda 0 brolift_s1_comparator
Xcmp5 inp5 inn5 t115 t065 vcm p1 p1b p2 cka q5 qb5 vdda 0 brolift_s1_comparator
Cq0 q0 0 10f $ wire and select logic
Cq1 q1 0 10f $ wire and select logic
Cq2 q2 0 10f $ wire and select logic
Cq3 q3 0 10f $ wire and select logic
Cq4 q4 0 10f $ wire and select logic
Cq5 q5 0 10f $ wire and select logic
.csparam cmp_vdd = {vdd}

.control
set num_threads=1
option klu
save q0 q1 q2 q3 q4 q5
let stop = (ramp_count + 1) * 100n + 50n
tran 0.5n $&stop 0 2n
linearize q0 q1 q2 q3 q4 q5

* THRESHOLDS
* Each decision is read 40 ns after it is taken, in the hold. A threshold is placed by the count
* of high decisions, which averages a decision that toggles near it, and it is left out unless
* the first decision is low and the last one high.
let half = cmp_vdd / 2
let count = ramp_count
let starts = vector(6)
let starts[0] = low0 * 1000
let starts[1] = low1 * 1000
let starts[2] = low2 * 1000
let starts[3] = low3 * 1000
let starts[4] = low4 * 1000
let starts[5] = low5 * 1000
let nominal = vector(6)
let nominal[0] = -500
let nominal[1] = -300
let nominal[2] = -100
let nominal[3] = 100
let nominal[4] = 300
let nominal[5] = 500
let worst = 0
let found = 0
let j = 0
while j < 6
  let highs = 0
  let first_high = 0
  let last_high = 0
  let k = 0
  while k < count
    let index = floor(((k + 1) * 100n + 88.5n) / 0.5n + 0.5)
    if j = 0
      let bit = q0[index]
    end
    if j = 1
      let bit = q1[index]
    end
    if j = 2
      let bit = q2[index]
    end
    if j = 3
      let bit = q3[index]
    end
    if j = 4
      let bit = q4[index]
    end
    if j = 5
      let bit = q5[index]
    end
    let high = bit gt half
    if k = 0
      let first_high = high
    end
    let last_high = high
    let highs = highs + high
    let k = k + 1
  end
  if first_high = 0 & last_high = 1
    let threshold = starts[j] + (count - highs - 0.5) * ramp_step_mv
    let margin = 100 - abs(threshold - nominal[j])
    if found = 0 | margin lt worst
      let worst = margin
    end
    let found = found + 1
    if j = 3
      let offset_mv = threshold - nominal[j]
    end
    let name = j + 1
    echo "thr$&name = $&threshold"
  end
  let j = j + 1
end

* FIGURES
if found = 6
  let threshold_margin_mv = worst
  echo "threshold_margin_mv = $&threshold_margin_mv"
  echo "offset_mv = $&offset_mv"
else
  echo "s1_comparators: $&found of 6 thresholds inside their ramps"
  quit 1
end
.endc
.end
