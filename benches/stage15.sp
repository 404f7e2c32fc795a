Brolift stages 2 to 6, 1.5-bit MDAC chain with real clocks, bias, ladder and loads

* SUPPLY AND REFERENCES
Vdd vdda 0 {vdd}
Vrp vrp 0 1.3
Vrn vrn 0 0.5
Vcm vcmx 0 0.9
Rrp vrp vrefp 25
Rrn vrn vrefn 25
Rcm vcmx vcm 25
Xref vrefp vrefn vcm 0 brolift_refdecap
Xlad vrefp vrefn pd t065 t070 t075 t080 t085 t090 t095 t100 t105 t110 t115 vdda 0 brolift_ladder

* CONTROLS
* PRESET is held for the first 600 ns while the bias starts, as the logic does after PD.
Vpd pdx 0 0
Rpd pdx pd 50
Vpre prex 0 pwl(0 {vdd} 600n {vdd} 600.5n 0)
Rpre prex preset 50

* CLOCKS
* Cycle 16 stretches PHI1 and then PHI2 to 300 ns, so the final value of every residue can
* be compared with its value at the normal end of the phase.
Vphi1 phi1x 0 pwl(0n 0 0.5n {vdd} 48n {vdd} 48.5n 0 100n 0 100.5n {vdd} 148n {vdd} 148.5n 0 200n 0
+ 200.5n {vdd} 248n {vdd} 248.5n 0 300n 0 300.5n {vdd} 348n {vdd} 348.5n 0 400n 0
+ 400.5n {vdd} 448n {vdd} 448.5n 0 500n 0 500.5n {vdd} 548n {vdd} 548.5n 0 600n 0
+ 600.5n {vdd} 648n {vdd} 648.5n 0 700n 0 700.5n {vdd} 748n {vdd} 748.5n 0 800n 0
+ 800.5n {vdd} 848n {vdd} 848.5n 0 900n 0 900.5n {vdd} 948n {vdd} 948.5n 0 1000n 0
+ 1000.5n {vdd} 1048n {vdd} 1048.5n 0 1100n 0 1100.5n {vdd} 1148n {vdd} 1148.5n 0 1200n 0
+ 1200.5n {vdd} 1248n {vdd} 1248.5n 0 1300n 0 1300.5n {vdd} 1348n {vdd} 1348.5n 0 1400n 0
+ 1400.5n {vdd} 1448n {vdd} 1448.5n 0 1500n 0 1500.5n {vdd} 1548n {vdd} 1548.5n 0 1600n 0
+ 1600.5n {vdd} 1900.5n {vdd} 1901n 0 2205n 0 2205.5n {vdd} 2253n {vdd} 2253.5n 0 2305n 0
+ 2305.5n {vdd} 2353n {vdd} 2353.5n 0)
Vphi2 phi2x 0 pwl(0n 0 50n 0 50.5n {vdd} 98n {vdd} 98.5n 0 150n 0 150.5n {vdd} 198n {vdd} 198.5n 0 250n 0
+ 250.5n {vdd} 298n {vdd} 298.5n 0 350n 0 350.5n {vdd} 398n {vdd} 398.5n 0 450n 0
+ 450.5n {vdd} 498n {vdd} 498.5n 0 550n 0 550.5n {vdd} 598n {vdd} 598.5n 0 650n 0
+ 650.5n {vdd} 698n {vdd} 698.5n 0 750n 0 750.5n {vdd} 798n {vdd} 798.5n 0 850n 0
+ 850.5n {vdd} 898n {vdd} 898.5n 0 950n 0 950.5n {vdd} 998n {vdd} 998.5n 0 1050n 0
+ 1050.5n {vdd} 1098n {vdd} 1098.5n 0 1150n 0 1150.5n {vdd} 1198n {vdd} 1198.5n 0 1250n 0
+ 1250.5n {vdd} 1298n {vdd} 1298.5n 0 1350n 0 1350.5n {vdd} 1398n {vdd} 1398.5n 0 1450n 0
+ 1450.5n {vdd} 1498n {vdd} 1498.5n 0 1550n 0 1550.5n {vdd} 1598n {vdd} 1598.5n 0 1902.5n 0
+ 1903n {vdd} 2203n {vdd} 2203.5n 0 2255n 0 2255.5n {vdd} 2303n {vdd} 2303.5n 0 2355n 0
+ 2355.5n {vdd} 2403n {vdd} 2403.5n 0)
Rphi1 phi1x phi1 50
Rphi2 phi2x phi2 50
Xclk phi1 phi2 pd p1 p1b p1e p1eb p2 p2b p2e p2eb cka ckb vdda 0 brolift_clkgen
Xbias pd ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdda 0 brolift_bias

* INPUT
* Level A (+30 mV) and level B (-30 mV) give the small-signal gain of stages 2 to 4. Level C
* (+130 mV) makes residues of 0.26, -0.28 and 0.24 V in stages 2, 3 and 4 for the settling
* check. Each step falls while stage 2 amplifies.
Vip vipx 0 pwl(0 0.915 1110n 0.915 1110.5n 0.885 1410n 0.885 1410.5n 0.965)
Vin vinx 0 pwl(0 0.885 1110n 0.885 1110.5n 0.915 1410n 0.915 1410.5n 0.835)
Rip vipx r1p 25
Rin vinx r1n 25

* PIPELINE
Xs2 r1p r1n r2p r2n vrefp vrefn vcm t080 t100 p2 p2b p2e p2eb p1 p1b ckb pd preset ib2 d2_1 d2_0 vdda 0 brolift_stage15 csample=250f
Xs3 r2p r2n r3p r3n vrefp vrefn vcm t080 t100 p1 p1b p1e p1eb p2 p2b cka pd preset ib3 d3_1 d3_0 vdda 0 brolift_stage15 csample=125f
Xs4 r3p r3n r4p r4n vrefp vrefn vcm t080 t100 p2 p2b p2e p2eb p1 p1b ckb pd preset ib4 d4_1 d4_0 vdda 0 brolift_stage15 csample=60f
Xs5 r4p r4n r5p r5n vrefp vrefn vcm t080 t100 p1 p1b p1e p1eb p2 p2b cka pd preset ib5 d5_1 d5_0 vdda 0 brolift_stage15 csample=60f
Xs6 r5p r5n r6p r6n vrefp vrefn vcm t080 t100 p2 p2b p2e p2eb p1 p1b ckb pd preset ib6 d6_1 d6_0 vdda 0 brolift_stage15 csample=60f
Cw2p r2p 0 8f $ wire
Cw2n r2n 0 8f $ wire
Cw3p r3p 0 8f $ wire
Cw3n r3n 0 8f $ wire
Cw4p r4p 0 8f $ wire
Cw4n r4n 0 8f $ wire
Cw5p r5p 0 8f $ wire
Cw5n r5n 0 8f $ wire

.include cells/brolift_stage15.spice

.control
set num_threads=1
tran 0.05n 2400n 0 0.2n

* SIGNALS
let d2 = v(r1p) - v(r1n)
let d3 = v(r2p) - v(r2n)
let d4 = v(r3p) - v(r3n)
let d5 = v(r4p) - v(r4n)
let c2 = v(d2_1) + v(d2_0)
let c3 = v(d3_1) + v(d3_0)
let c4 = v(d4_1) + v(d4_0)
meas tran supply find v(vdda) at=10n
let half = supply/2
set hv = $&half

* A failed measure keeps its old value, so every result starts at a sentinel and is
* checked before any figure is printed.
let missing = 0
foreach name tr1_16 tr1_17 tr2_16 tr2_17 te1_11 te1_12 te1_14 te1_15 te1_16 te1_17 te2_10 te2_11 te2_13 te2_14 te2_16 te2_17
  let $name = 1e99
end

* EDGES
meas tran tr1_16 when v(p1)=$hv rise=16
meas tran tr1_17 when v(p1)=$hv rise=17
meas tran tr2_16 when v(p2)=$hv rise=16
meas tran tr2_17 when v(p2)=$hv rise=17
meas tran te1_11 when v(p1e)=$hv fall=11
meas tran te1_12 when v(p1e)=$hv fall=12
meas tran te1_14 when v(p1e)=$hv fall=14
meas tran te1_15 when v(p1e)=$hv fall=15
meas tran te1_16 when v(p1e)=$hv fall=16
meas tran te1_17 when v(p1e)=$hv fall=17
meas tran te2_10 when v(p2e)=$hv fall=10
meas tran te2_11 when v(p2e)=$hv fall=11
meas tran te2_13 when v(p2e)=$hv fall=13
meas tran te2_14 when v(p2e)=$hv fall=14
meas tran te2_16 when v(p2e)=$hv fall=16
meas tran te2_17 when v(p2e)=$hv fall=17
foreach name tr1_16 tr1_17 tr2_16 tr2_17 te1_11 te1_12 te1_14 te1_15 te1_16 te1_17 te2_10 te2_11 te2_13 te2_14 te2_16 te2_17
  if $name > 1e98
    let missing = missing + 1
    echo "stage15: clock edge $name not found"
  end
end
if missing > 0
  echo "stage15: no figures"
  quit 1
end

* SAMPLES
* Every differential input and residue is read where the early phase that follows it
* falls, which is where the next stage holds it.
foreach name in2a in2b in2c in3a in3b in3c in4a in4b in4c in5a in5b f2 f3 f4 n2 n3 n4 ts2 ts3 ts4 k2a k2b k2c k3a k3b k3c k4a k4b k4c iavg
  let $name = 1e99
end
meas tran in2a find d2 at=$&te2_10
meas tran in2b find d2 at=$&te2_13
meas tran in2c find d2 at=$&te2_16
meas tran in3a find d3 at=$&te1_11
meas tran in3b find d3 at=$&te1_14
meas tran in3c find d3 at=$&te1_17
meas tran in4a find d4 at=$&te2_11
meas tran in4b find d4 at=$&te2_14
meas tran in4c find d4 at=$&te2_16
meas tran in5a find d5 at=$&te1_12
meas tran in5b find d5 at=$&te1_15

* GAIN
let gain_s2 = (in3a - in3b)/(in2a - in2b)
let gain_s3 = (in4a - in4b)/(in3a - in3b)
let gain_s4 = (in5a - in5b)/(in4a - in4b)

* SETTLING
* The stretched phase follows the normal one exactly until the normal sampling instant,
* so the residue there is what the next stage holds. settle_ns is the last time after the
* amplify edge at which the residue is more than 0.8 mV (0.05% of 1.6 V) from its final
* value at the end of the stretched phase.
let t = te1_17 - 0.2n
meas tran f2 find d3 at=$&t
meas tran f4 find d5 at=$&t
let t = te2_17 - 0.2n
meas tran f3 find d4 at=$&t
let t = tr1_17 + (te1_16 - tr1_16)
meas tran n2 find d3 at=$&t
meas tran n4 find d5 at=$&t
let t = tr2_17 + (te2_16 - tr2_16)
meas tran n3 find d4 at=$&t
let e2 = abs(d3 - f2)
let e3 = abs(d4 - f3)
let e4 = abs(d5 - f4)
meas tran ts2 when e2=0.8m cross=last from=$&tr1_17 to=$&te1_17
meas tran ts3 when e3=0.8m cross=last from=$&tr2_17 to=$&te2_17
meas tran ts4 when e4=0.8m cross=last from=$&tr1_17 to=$&te1_17

* DECISIONS
* Each code is read 20 ns before the end of the amplify phase that uses it.
let t = te1_11 - 20n
meas tran k2a find c2 at=$&t
let t = te1_14 - 20n
meas tran k2b find c2 at=$&t
let t = te1_17 - 20n
meas tran k2c find c2 at=$&t
let t = te2_11 - 20n
meas tran k3a find c3 at=$&t
let t = te2_14 - 20n
meas tran k3b find c3 at=$&t
let t = te2_17 - 20n
meas tran k3c find c3 at=$&t
let t = te1_12 - 20n
meas tran k4a find c4 at=$&t
let t = te1_15 - 20n
meas tran k4b find c4 at=$&t
let t = te1_17 - 20n
meas tran k4c find c4 at=$&t

* CURRENT
meas tran iavg avg i(vdd) from=1000n to=1600n

foreach name in2a in2b in2c in3a in3b in3c in4a in4b in4c in5a in5b f2 f3 f4 n2 n3 n4 ts2 ts3 ts4 k2a k2b k2c k3a k3b k3c k4a k4b k4c iavg
  if $name > 1e98
    let missing = missing + 1
    echo "stage15: measure $name failed"
  end
end
if missing > 0
  echo "stage15: no figures"
  quit 1
end

* A code is compared with the one its sampled input calls for. Inputs within 30 mV of a
* threshold are skipped.
let errors = 0
let skipped = 0
let got = floor(k2a/half + 0.5) - 1
let want = (in2a > 0.2) + (in2a > -0.2) - 1
if abs(abs(in2a) - 0.2) < 0.03
  let skipped = skipped + 1
else
  if got ne want
    let errors = errors + 1
    echo "stage15: code $&got for input $&in2a, expected $&want"
  end
end
let got = floor(k2b/half + 0.5) - 1
let want = (in2b > 0.2) + (in2b > -0.2) - 1
if abs(abs(in2b) - 0.2) < 0.03
  let skipped = skipped + 1
else
  if got ne want
    let errors = errors + 1
    echo "stage15: code $&got for input $&in2b, expected $&want"
  end
end
let got = floor(k2c/half + 0.5) - 1
let want = (in2c > 0.2) + (in2c > -0.2) - 1
if abs(abs(in2c) - 0.2) < 0.03
  let skipped = skipped + 1
else
  if got ne want
    let errors = errors + 1
    echo "stage15: code $&got for input $&in2c, expected $&want"
  end
end
let got = floor(k3a/half + 0.5) - 1
let want = (in3a > 0.2) + (in3a > -0.2) - 1
if abs(abs(in3a) - 0.2) < 0.03
  let skipped = skipped + 1
else
  if got ne want
    let errors = errors + 1
    echo "stage15: code $&got for input $&in3a, expected $&want"
  end
end
let got = floor(k3b/half + 0.5) - 1
let want = (in3b > 0.2) + (in3b > -0.2) - 1
if abs(abs(in3b) - 0.2) < 0.03
  let skipped = skipped + 1
else
  if got ne want
    let errors = errors + 1
    echo "stage15: code $&got for input $&in3b, expected $&want"
  end
end
let got = floor(k3c/half + 0.5) - 1
let want = (in3c > 0.2) + (in3c > -0.2) - 1
if abs(abs(in3c) - 0.2) < 0.03
  let skipped = skipped + 1
else
  if got ne want
    let errors = errors + 1
    echo "stage15: code $&got for input $&in3c, expected $&want"
  end
end
let got = floor(k4a/half + 0.5) - 1
let want = (in4a > 0.2) + (in4a > -0.2) - 1
if abs(abs(in4a) - 0.2) < 0.03
  let skipped = skipped + 1
else
  if got ne want
    let errors = errors + 1
    echo "stage15: code $&got for input $&in4a, expected $&want"
  end
end
let got = floor(k4b/half + 0.5) - 1
let want = (in4b > 0.2) + (in4b > -0.2) - 1
if abs(abs(in4b) - 0.2) < 0.03
  let skipped = skipped + 1
else
  if got ne want
    let errors = errors + 1
    echo "stage15: code $&got for input $&in4b, expected $&want"
  end
end
let got = floor(k4c/half + 0.5) - 1
let want = (in4c > 0.2) + (in4c > -0.2) - 1
if abs(abs(in4c) - 0.2) < 0.03
  let skipped = skipped + 1
else
  if got ne want
    let errors = errors + 1
    echo "stage15: code $&got for input $&in4c, expected $&want"
  end
end

let settle_ns_s2 = (ts2 - tr1_17)*1e9
let settle_ns_s3 = (ts3 - tr2_17)*1e9
let settle_ns_s4 = (ts4 - tr1_17)*1e9
let error_pct_s2 = 100*abs(n2 - f2)/1.6
let error_pct_s3 = 100*abs(n3 - f3)/1.6
let error_pct_s4 = 100*abs(n4 - f4)/1.6
let supply_ua = -iavg*1e6
echo "gain_s2 = $&gain_s2"
echo "gain_s3 = $&gain_s3"
echo "gain_s4 = $&gain_s4"
echo "settle_ns_s2 = $&settle_ns_s2"
echo "settle_ns_s3 = $&settle_ns_s3"
echo "settle_ns_s4 = $&settle_ns_s4"
echo "error_pct_s2 = $&error_pct_s2"
echo "error_pct_s3 = $&error_pct_s3"
echo "error_pct_s4 = $&error_pct_s4"
echo "decision_errors = $&errors"
echo "decisions_skipped = $&skipped"
echo "supply_ua = $&supply_ua"
.endc
.end
