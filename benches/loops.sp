Brolift amplifier loop gains, stages 1 to 7
.include cells/brolift_s1_array.spice
.include cells/brolift_s1_switch.spice
.include cells/brolift_s1_ota.spice

* SUPPLY, REFERENCES AND BIAS
* Each amplifier has its own supply source, so its current can be read.
Vdd vdda 0 {vdd}
Vdd2 vdda2 0 {vdd}
Vdd3 vdda3 0 {vdd}
Vdd4 vdda4 0 {vdd}
Vdd5 vdda5 0 {vdd}
Vdd6 vdda6 0 {vdd}
Vdd7 vdda7 0 {vdd}
Vrp vrp 0 1.3
Vrn vrn 0 0.5
Vcm vcmx 0 0.9
Rrp vrp vrefp 25
Rrn vrn vrefn 25
Rcm vcmx vcm 25
Xref vrefp vrefn vcm 0 brolift_refdecap
Xlad vrefp vrefn 0 t065 t070 t075 t080 t085 t090 t095 t100 t105 t110 t115 vdda 0 brolift_ladder
Xbias 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdda 0 brolift_bias

* PHASE
* Static levels of the amplify phase with D = 0. The next stage samples, and its
* comparators are in reset.
Vhi hi 0 {vdd}
Vlo lo 0 0

* STAGE 2
Xs2arr vcm vcm s2xa s2xb s2outp s2outn s2vsum vrefp vrefn vcm lo hi lo hi hi lo lo hi vdda 0 brolift_mdac15_array csample=250f
Xs2amp s2gb s2ga s2outp s2outn s2cmo s2cmi s2vsum vcm lo hi hi lo lo 0 ib2 vdda2 0 brolift_ota_miller csample=250f
Xs2load s2outp s2outn s2ly s2ln vcm vcm vcm vrefp vrefn vcm hi lo hi lo lo hi lo hi vdda 0 brolift_mdac15_array csample=125f
Xs2high s2outp s2outn t100 t080 lo s2qh s2qhb vdda 0 brolift_comparator
Xs2low s2outp s2outn t080 t100 lo s2ql s2qlb vdda 0 brolift_comparator
Cs2wp s2outp 0 8f $ wire
Cs2wn s2outn 0 8f $ wire
* The summing nodes float in the amplify phase. Resistors of 1 and 10 Gohm give them
* their sampled DC level and hold the outputs near VCM, far below the loop bandwidth.
Rs2ba s2xa s2vsum 1G
Rs2bb s2xb s2vsum 1G
Rs2fa s2xa s2outp 10G
Rs2fb s2xb s2outn 10G
* The CMFB capacitors hold VCM - v(vbp) in operation. Here the control takes the output
* common mode through 1 Gohm, and the break source adds the shift, set after a first
* operating point.
Rs2ca s2outp s2cmo 1G
Rs2cb s2outn s2cmo 1G
* Loop breaks, differential at the amplifier inputs and common mode at the CMFB control
Vs2za s2ga s2xa dc 0 ac 0
Vs2zb s2gb s2xb dc 0 ac 0
Is2za 0 s2ga dc 0 ac 0
Is2zb 0 s2gb dc 0 ac 0
Vs2zc s2cmi s2cmo dc 0 ac 0
Is2zc 0 s2cmi dc 0 ac 0

* STAGE 3
Xs3arr vcm vcm s3xa s3xb s3outp s3outn s3vsum vrefp vrefn vcm lo hi lo hi hi lo lo hi vdda 0 brolift_mdac15_array csample=125f
Xs3amp s3gb s3ga s3outp s3outn s3cmo s3cmi s3vsum vcm lo hi hi lo lo 0 ib3 vdda3 0 brolift_ota_miller csample=125f
Xs3load s3outp s3outn s3ly s3ln vcm vcm vcm vrefp vrefn vcm hi lo hi lo lo hi lo hi vdda 0 brolift_mdac15_array csample=60f
Xs3high s3outp s3outn t100 t080 lo s3qh s3qhb vdda 0 brolift_comparator
Xs3low s3outp s3outn t080 t100 lo s3ql s3qlb vdda 0 brolift_comparator
Cs3wp s3outp 0 8f $ wire
Cs3wn s3outn 0 8f $ wire
Rs3ba s3xa s3vsum 1G
Rs3bb s3xb s3vsum 1G
Rs3fa s3xa s3outp 10G
Rs3fb s3xb s3outn 10G
Rs3ca s3outp s3cmo 1G
Rs3cb s3outn s3cmo 1G
Vs3za s3ga s3xa dc 0 ac 0
Vs3zb s3gb s3xb dc 0 ac 0
Is3za 0 s3ga dc 0 ac 0
Is3zb 0 s3gb dc 0 ac 0
Vs3zc s3cmi s3cmo dc 0 ac 0
Is3zc 0 s3cmi dc 0 ac 0

* STAGE 4
Xs4arr vcm vcm s4xa s4xb s4outp s4outn s4vsum vrefp vrefn vcm lo hi lo hi hi lo lo hi vdda 0 brolift_mdac15_array csample=60f
Xs4amp s4gb s4ga s4outp s4outn s4cmo s4cmi s4vsum vcm lo hi hi lo lo 0 ib4 vdda4 0 brolift_ota_miller csample=60f
Xs4load s4outp s4outn s4ly s4ln vcm vcm vcm vrefp vrefn vcm hi lo hi lo lo hi lo hi vdda 0 brolift_mdac15_array csample=60f
Xs4high s4outp s4outn t100 t080 lo s4qh s4qhb vdda 0 brolift_comparator
Xs4low s4outp s4outn t080 t100 lo s4ql s4qlb vdda 0 brolift_comparator
Cs4wp s4outp 0 8f $ wire
Cs4wn s4outn 0 8f $ wire
Rs4ba s4xa s4vsum 1G
Rs4bb s4xb s4vsum 1G
Rs4fa s4xa s4outp 10G
Rs4fb s4xb s4outn 10G
Rs4ca s4outp s4cmo 1G
Rs4cb s4outn s4cmo 1G
Vs4za s4ga s4xa dc 0 ac 0
Vs4zb s4gb s4xb dc 0 ac 0
Is4za 0 s4ga dc 0 ac 0
Is4zb 0 s4gb dc 0 ac 0
Vs4zc s4cmi s4cmo dc 0 ac 0
Is4zc 0 s4cmi dc 0 ac 0

* STAGE 5
Xs5arr vcm vcm s5xa s5xb s5outp s5outn s5vsum vrefp vrefn vcm lo hi lo hi hi lo lo hi vdda 0 brolift_mdac15_array csample=60f
Xs5amp s5gb s5ga s5outp s5outn s5cmo s5cmi s5vsum vcm lo hi hi lo lo 0 ib5 vdda5 0 brolift_ota_miller csample=60f
Xs5load s5outp s5outn s5ly s5ln vcm vcm vcm vrefp vrefn vcm hi lo hi lo lo hi lo hi vdda 0 brolift_mdac15_array csample=60f
Xs5high s5outp s5outn t100 t080 lo s5qh s5qhb vdda 0 brolift_comparator
Xs5low s5outp s5outn t080 t100 lo s5ql s5qlb vdda 0 brolift_comparator
Cs5wp s5outp 0 8f $ wire
Cs5wn s5outn 0 8f $ wire
Rs5ba s5xa s5vsum 1G
Rs5bb s5xb s5vsum 1G
Rs5fa s5xa s5outp 10G
Rs5fb s5xb s5outn 10G
Rs5ca s5outp s5cmo 1G
Rs5cb s5outn s5cmo 1G
Vs5za s5ga s5xa dc 0 ac 0
Vs5zb s5gb s5xb dc 0 ac 0
Is5za 0 s5ga dc 0 ac 0
Is5zb 0 s5gb dc 0 ac 0
Vs5zc s5cmi s5cmo dc 0 ac 0
Is5zc 0 s5cmi dc 0 ac 0

* STAGE 6
Xs6arr vcm vcm s6xa s6xb s6outp s6outn s6vsum vrefp vrefn vcm lo hi lo hi hi lo lo hi vdda 0 brolift_mdac15_array csample=60f
Xs6amp s6gb s6ga s6outp s6outn s6cmo s6cmi s6vsum vcm lo hi hi lo lo 0 ib6 vdda6 0 brolift_ota_miller csample=60f
Xs6load s6outp s6outn s6ly s6ln vcm vcm vcm vrefp vrefn vcm hi lo hi lo lo hi lo hi vdda 0 brolift_mdac15_array csample=60f
Xs6high s6outp s6outn t100 t080 lo s6qh s6qhb vdda 0 brolift_comparator
Xs6low s6outp s6outn t080 t100 lo s6ql s6qlb vdda 0 brolift_comparator
Cs6wp s6outp 0 8f $ wire
Cs6wn s6outn 0 8f $ wire
Rs6ba s6xa s6vsum 1G
Rs6bb s6xb s6vsum 1G
Rs6fa s6xa s6outp 10G
Rs6fb s6xb s6outn 10G
Rs6ca s6outp s6cmo 1G
Rs6cb s6outn s6cmo 1G
Vs6za s6ga s6xa dc 0 ac 0
Vs6zb s6gb s6xb dc 0 ac 0
Is6za 0 s6ga dc 0 ac 0
Is6zb 0 s6gb dc 0 ac 0
Vs6zc s6cmi s6cmo dc 0 ac 0
Is6zc 0 s6cmi dc 0 ac 0

* STAGE 7
Xs7arr vcm vcm s7xa s7xb s7outp s7outn s7vsum vrefp vrefn vcm lo hi lo hi hi lo lo hi vdda 0 brolift_mdac15_array csample=60f
Xs7amp s7gb s7ga s7outp s7outn s7cmo s7cmi s7vsum vcm lo hi hi lo lo 0 ib7 vdda7 0 brolift_ota_miller csample=60f
Xs7flash s7outp s7outn t070 t090 t110 lo s7f2 s7f1 s7f0 vdda 0 brolift_flash
Cs7wp s7outp 0 8f $ wire
Cs7wn s7outn 0 8f $ wire
Rs7ba s7xa s7vsum 1G
Rs7bb s7xb s7vsum 1G
Rs7fa s7xa s7outp 10G
Rs7fb s7xb s7outn 10G
Rs7ca s7outp s7cmo 1G
Rs7cb s7outn s7cmo 1G
Vs7za s7ga s7xa dc 0 ac 0
Vs7zb s7gb s7xb dc 0 ac 0
Is7za 0 s7ga dc 0 ac 0
Is7zb 0 s7gb dc 0 ac 0
Vs7zc s7cmi s7cmo dc 0 ac 0
Is7zc 0 s7cmi dc 0 ac 0

.include cells/brolift_flash.spice

* STAGE 1
* The amplifier sits in its p2 network with D1 = 0: CF around it, CS, the step group and the
* summing-node parasitics to the references, and the stage-2 sampling network as its load.
* The loop is broken at the amplifier drains, ahead of CF, the CMFB capacitors and the load,
* so both the differential loop and the common-mode loop pass through the probe.
Vs1rp s1vrp_s 0 1.3
Rs1rp s1vrp_s s1vrp 25
Vs1rn s1vrn_s 0 0.5
Rs1rn s1vrn_s s1vrn 25
Vs1cm s1vcm_s 0 0.9
Rs1cm s1vcm_s s1vcm 25
Vs1in s1in_s 0 0.9
Rs1inp s1in_s s1vinp 25
Rs1inn s1in_s s1vinn 25
Vs1p1 s1p1_s 0 0
Rs1p1 s1p1_s s1p1 50
Vs1p1b s1p1b_s 0 {vdd}
Rs1p1b s1p1b_s s1p1b 50
Vs1p1e s1p1e_s 0 0
Rs1p1e s1p1e_s s1p1e 50
Vs1p2 s1p2_s 0 {vdd}
Rs1p2 s1p2_s s1p2 50
Vs1p2b s1p2b_s 0 0
Rs1p2b s1p2b_s s1p2b 50
Vs1p2e s1p2e_s 0 {vdd}
Rs1p2e s1p2e_s s1p2e 50
Vs1p2eb s1p2eb_s 0 0
Rs1p2eb s1p2eb_s s1p2eb 50
Vs1pre s1pre_s 0 0
Rs1pre s1pre_s s1pre 50
Vs1pd s1pd_s 0 0
Rs1pd s1pd_s s1pd 50
Vs1lo s1lo 0 0
Vs1hi s1hi 0 {vdd}
Xs1bias s1pd s1ib s1ib2 s1ib3 s1ib4 s1ib5 s1ib6 s1ib7 vdda 0 brolift_bias
Xs1bootp s1vinp s1pb1 s1pb2 s1pb3 s1pb4 s1pb5 s1pb6 s1pb7 s1pc8 s1pc4 s1pc2 s1pc1 s1pc0 s1trk s1pd vdda 0 brolift_bootstrap
Xs1bootn s1vinn s1nb1 s1nb2 s1nb3 s1nb4 s1nb5 s1nb6 s1nb7 s1nc8 s1nc4 s1nc2 s1nc1 s1nc0 s1trk s1pd vdda 0 brolift_bootstrap
Xs1arrp s1sp s1pb1 s1pb2 s1pb3 s1pb4 s1pb5 s1pb6 s1pb7 s1pc8 s1pc4 s1pc2 s1pc1 s1pc0 s1pst s1xp 0 brolift_s1_array
Xs1arrn s1sn s1nb1 s1nb2 s1nb3 s1nb4 s1nb5 s1nb6 s1nb7 s1nc8 s1nc4 s1nc2 s1nc1 s1nc0 s1nst s1xn 0 brolift_s1_array
Xs1dec s1trk s1sumb s1rsta s1en s1enb s1h_b1 s1h_b2 s1h_b3 s1h_b4 s1h_b5 s1h_b6 s1h_b7 s1h_c8 s1h_c4 s1h_c2 s1h_c1 s1h_st
+ s1p1 s1p1b s1p1e s1p2 s1pre s1pd s1lo s1lo s1lo
+ s1lo s1lo s1lo s1lo s1lo s1lo s1lo
+ s1lo s1lo s1lo s1lo s1lo s1lo
+ s1lo s1lo s1lo s1hi s1hi s1hi vdda 0 brolift_s1_decode
Xs1sw s1sp s1sn s1xp s1xn s1vcm s1vsum s1vrp s1vrn
+ s1pb1 s1pb2 s1pb3 s1pb4 s1pb5 s1pb6 s1pb7 s1pc8 s1pc4 s1pc2 s1pc1 s1pc0 s1pst
+ s1nb1 s1nb2 s1nb3 s1nb4 s1nb5 s1nb6 s1nb7 s1nc8 s1nc4 s1nc2 s1nc1 s1nc0 s1nst s1sumb s1rsta s1en s1enb
+ s1h_b1 s1h_b2 s1h_b3 s1h_b4 s1h_b5 s1h_b6 s1h_b7 s1h_c8 s1h_c4 s1h_c2 s1h_c1 s1h_st vdda 0 brolift_s1_switch
Xs1ota s1sn s1sp s1yp s1yn s1xp s1xn s1vcm s1vsum s1ctl s1cref s1p1 s1p2 s1pre s1pd s1ib vdda 0 brolift_s1_ota
Cs1wsp s1sp 0 20f $ wire
Cs1wsn s1sn 0 20f $ wire
Cs1wxp s1xp 0 30f $ wire
Cs1wxn s1xn 0 30f $ wire
Cs1wsum s1vsum 0 10f $ wire
* In the circuit the summing nodes and the CMFB control keep their p2 levels by charge, which
* .op cannot see. Two DC servos stand in for that charge. CF moves the summing nodes by beta
* times the output common-mode error, through 10 Mohm. The reference loop of the amplifier sets
* the control where the output common mode is VCM, and the second servo, a gain of 100 about
* 0.5 V under VDDA, holds it there through a 1e9 H inductor. With the tail the output common mode
* is a high-impedance node, and a resistive servo lost to the leakage of the control node at
* 125 C (0.40 V at ff_hot).
* They belong to the testbench only. Their corners lie below 100 kHz, far under crossover.
Es1srv s1srv 0 value={v(s1vsum) + 0.17 * ((v(s1yp) + v(s1yn)) / 2 - v(s1vcm))}
Es1csv s1csv 0 value={v(vdda) - 0.5 + 100 * ((v(s1yp) + v(s1yn)) / 2 - v(s1vcm))}
Rs1dcp s1sp s1srv 10Meg
Rs1dcn s1sn s1srv 10Meg
Ls1ctl s1ctl s1csv 1e9
* Stage-2 sampling network, 250 fF a side, and its comparator gates
XMs1lpn s1xp s1p2 s1lp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs1lpp s1xp s1p2b s1lp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCs1lp s1mp s1lp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XMs1lps s1mp s1p2e s1vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs1lpt s1mp s1p2eb s1vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cs1lpc s1xp 0 10f
XMs1lnn s1xn s1p2 s1ln 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs1lnp s1xn s1p2b s1ln vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCs1ln s1mn s1ln sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XMs1lns s1mn s1p2e s1vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs1lnt s1mn s1p2eb s1vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cs1lnc s1xn 0 10f
* Probes, voltage from drain to network and current into the network side
Vs1pp s1xp s1yp 0 ac 0
Vs1pn s1xn s1yn 0 ac 0
Is1pp 0 s1xp 0 ac 0
Is1pn 0 s1xn 0 ac 0

.control
set num_threads=1
op
let s1ocm = (v(s1yp) + v(s1yn)) / 2
echo "s1 output common mode $&s1ocm"
if abs(s1ocm - v(s1vcm)) > 0.05
  echo "loops: stage 1 output common mode $&s1ocm V, no figures"
  quit 1
end

* STAGE 1 LOOPS
* Tian's method, each mode in a voltage-injection and a current-injection run, with
* T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)) on the half-circuit quantities.
alter @Is1pp[acmag] = 0
alter @Is1pn[acmag] = 0
alter @Vs1pp[acmag] = 1
alter @Vs1pn[acmag] = 1
alter @Vs1pn[acphase] = 180
ac dec 20 10k 10g
let s1v_dmv = (v(s1xp) - v(s1xn)) / 2
let s1i_dmv = (i(Vs1pp) - i(Vs1pn)) / 2
let s1a = (v(s1yp) - v(s1yn)) / (v(s1sn) - v(s1sp))
set s1plot_dmv = $curplot
alter @Vs1pp[acmag] = 0
alter @Vs1pn[acmag] = 0
alter @Is1pp[acmag] = 1
alter @Is1pn[acmag] = 1
alter @Is1pn[acphase] = 180
ac dec 20 10k 10g
let s1v_dmi = (v(s1xp) - v(s1xn)) / 2
let s1i_dmi = (i(Vs1pp) - i(Vs1pn)) / 2
set s1plot_dmi = $curplot
alter @Is1pp[acmag] = 0
alter @Is1pn[acmag] = 0
alter @Vs1pp[acmag] = 1
alter @Vs1pn[acmag] = 1
alter @Vs1pn[acphase] = 0
ac dec 20 10k 10g
let s1v_cmv = (v(s1xp) + v(s1xn)) / 2
let s1i_cmv = (i(Vs1pp) + i(Vs1pn)) / 2
set s1plot_cmv = $curplot
alter @Vs1pp[acmag] = 0
alter @Vs1pn[acmag] = 0
alter @Is1pp[acmag] = 1
alter @Is1pn[acmag] = 1
alter @Is1pn[acphase] = 0
ac dec 20 10k 10g
let s1v_cmi = (v(s1xp) + v(s1xn)) / 2
let s1i_cmi = (i(Vs1pp) + i(Vs1pn)) / 2
set s1plot_cmi = $curplot

* The last run's plot holds the results.
* A0 is read at 100 kHz, on the flat part and above the servo corners.
let s1a0 = db(abs({$s1plot_dmv}.s1a[20]))
let s1v1 = {$s1plot_dmv}.s1v_dmv
let s1i1 = {$s1plot_dmv}.s1i_dmv
let s1v2 = {$s1plot_dmi}.s1v_dmi
let s1i2 = {$s1plot_dmi}.s1i_dmi
let s1tdm = -1 / (1 - 1 / (2 * (s1i1 * s1v2 - s1v1 * s1i2) + s1v1 + s1i2))
let s1v1 = {$s1plot_cmv}.s1v_cmv
let s1i1 = {$s1plot_cmv}.s1i_cmv
let s1tcm = -1 / (1 - 1 / (2 * (s1i1 * s1v_cmi - s1v1 * s1i_cmi) + s1v1 + s1i_cmi))
let s1tdm_db = db(s1tdm)
let s1tcm_db = db(s1tcm)
let s1tdm_ph = cph(s1tdm) * 180 / pi
let s1tcm_ph = cph(s1tcm) * 180 / pi
let s1fdm = -1
let s1fcm = -1
* The servos close their own paths below 100 kHz, so crossings are searched above 1 MHz.
meas ac s1tdm_1m find s1tdm_db at=1e6
meas ac s1tcm_1m find s1tcm_db at=1e6
meas ac s1fdm when s1tdm_db=0 fall=1 from=1e6
meas ac s1fcm when s1tcm_db=0 fall=1 from=1e6
let s1ok = 1
if (s1fdm lt 0) | (s1fcm lt 0) | (s1tdm_1m lt 0) | (s1tcm_1m lt 0)
  let s1ok = 0
  echo "stage 1: a loop gain never crosses 0 dB, no margin printed"
end
if s1ok
  meas ac s1phdm find s1tdm_ph at=$&s1fdm
  meas ac s1phcm find s1tcm_ph at=$&s1fcm
  let pm_dm_stage1 = 180 + s1phdm
  let pm_cm_stage1 = 180 + s1phcm
  let a0_stage1 = s1a0
  echo "pm_dm_stage1 = $&pm_dm_stage1"
  echo "pm_cm_stage1 = $&pm_cm_stage1"
  echo "a0_stage1 = $&a0_stage1"
end

* OPERATING POINT
op
let sh = v(xs2amp.vbq) - v(vcm)
set shift = $&sh
alter vs2zc dc = $shift
let sh = v(xs3amp.vbq) - v(vcm)
set shift = $&sh
alter vs3zc dc = $shift
let sh = v(xs4amp.vbq) - v(vcm)
set shift = $&sh
alter vs4zc dc = $shift
let sh = v(xs5amp.vbq) - v(vcm)
set shift = $&sh
alter vs5zc dc = $shift
let sh = v(xs6amp.vbq) - v(vcm)
set shift = $&sh
alter vs6zc dc = $shift
let sh = v(xs7amp.vbq) - v(vcm)
set shift = $&sh
alter vs7zc dc = $shift
op
let fail = 0
let amp_ua_stage2 = -i(vdd2)*1e6
let ocm = (v(s2outp) + v(s2outn))/2
if abs(ocm - v(vcm)) > 0.05
  let fail = fail + 1
  echo "loops_back: stage 2 output common mode $&ocm V"
end
let amp_ua_stage3 = -i(vdd3)*1e6
let ocm = (v(s3outp) + v(s3outn))/2
if abs(ocm - v(vcm)) > 0.05
  let fail = fail + 1
  echo "loops_back: stage 3 output common mode $&ocm V"
end
let amp_ua_stage4 = -i(vdd4)*1e6
let ocm = (v(s4outp) + v(s4outn))/2
if abs(ocm - v(vcm)) > 0.05
  let fail = fail + 1
  echo "loops_back: stage 4 output common mode $&ocm V"
end
let amp_ua_stage5 = -i(vdd5)*1e6
let ocm = (v(s5outp) + v(s5outn))/2
if abs(ocm - v(vcm)) > 0.05
  let fail = fail + 1
  echo "loops_back: stage 5 output common mode $&ocm V"
end
let amp_ua_stage6 = -i(vdd6)*1e6
let ocm = (v(s6outp) + v(s6outn))/2
if abs(ocm - v(vcm)) > 0.05
  let fail = fail + 1
  echo "loops_back: stage 6 output common mode $&ocm V"
end
let amp_ua_stage7 = -i(vdd7)*1e6
let ocm = (v(s7outp) + v(s7outn))/2
if abs(ocm - v(vcm)) > 0.05
  let fail = fail + 1
  echo "loops_back: stage 7 output common mode $&ocm V"
end
if fail > 0
  echo "loops_back: operating point off, no figures"
  quit 1
end
set amps = ( $&amp_ua_stage2 $&amp_ua_stage3 $&amp_ua_stage4 $&amp_ua_stage5 $&amp_ua_stage6 $&amp_ua_stage7 )

* DIFFERENTIAL, VOLTAGE INJECTION
alter @vs2za[acmag] = 1
alter @vs2zb[acmag] = 1
alter @vs2zb[acphase] = 180
alter @vs3za[acmag] = 1
alter @vs3zb[acmag] = 1
alter @vs3zb[acphase] = 180
alter @vs4za[acmag] = 1
alter @vs4zb[acmag] = 1
alter @vs4zb[acphase] = 180
alter @vs5za[acmag] = 1
alter @vs5zb[acmag] = 1
alter @vs5zb[acphase] = 180
alter @vs6za[acmag] = 1
alter @vs6zb[acmag] = 1
alter @vs6zb[acphase] = 180
alter @vs7za[acmag] = 1
alter @vs7zb[acmag] = 1
alter @vs7zb[acphase] = 180
ac dec 20 10 10g
set dmv = $curplot
let tv2 = -(v(s2xa) - v(s2xb))/(v(s2ga) - v(s2gb))
let adm2 = (v(s2outp) - v(s2outn))/(v(s2gb) - v(s2ga))
let tv3 = -(v(s3xa) - v(s3xb))/(v(s3ga) - v(s3gb))
let adm3 = (v(s3outp) - v(s3outn))/(v(s3gb) - v(s3ga))
let tv4 = -(v(s4xa) - v(s4xb))/(v(s4ga) - v(s4gb))
let adm4 = (v(s4outp) - v(s4outn))/(v(s4gb) - v(s4ga))
let tv5 = -(v(s5xa) - v(s5xb))/(v(s5ga) - v(s5gb))
let adm5 = (v(s5outp) - v(s5outn))/(v(s5gb) - v(s5ga))
let tv6 = -(v(s6xa) - v(s6xb))/(v(s6ga) - v(s6gb))
let adm6 = (v(s6outp) - v(s6outn))/(v(s6gb) - v(s6ga))
let tv7 = -(v(s7xa) - v(s7xb))/(v(s7ga) - v(s7gb))
let adm7 = (v(s7outp) - v(s7outn))/(v(s7gb) - v(s7ga))

* DIFFERENTIAL, CURRENT INJECTION
alter @vs2za[acmag] = 0
alter @vs2zb[acmag] = 0
alter @is2za[acmag] = 1
alter @is2zb[acmag] = 1
alter @is2zb[acphase] = 180
alter @vs3za[acmag] = 0
alter @vs3zb[acmag] = 0
alter @is3za[acmag] = 1
alter @is3zb[acmag] = 1
alter @is3zb[acphase] = 180
alter @vs4za[acmag] = 0
alter @vs4zb[acmag] = 0
alter @is4za[acmag] = 1
alter @is4zb[acmag] = 1
alter @is4zb[acphase] = 180
alter @vs5za[acmag] = 0
alter @vs5zb[acmag] = 0
alter @is5za[acmag] = 1
alter @is5zb[acmag] = 1
alter @is5zb[acphase] = 180
alter @vs6za[acmag] = 0
alter @vs6zb[acmag] = 0
alter @is6za[acmag] = 1
alter @is6zb[acmag] = 1
alter @is6zb[acphase] = 180
alter @vs7za[acmag] = 0
alter @vs7zb[acmag] = 0
alter @is7za[acmag] = 1
alter @is7zb[acmag] = 1
alter @is7zb[acphase] = 180
ac dec 20 10 10g
set dmi = $curplot
* The current through each break source leaves the forward node toward the return side.
let ti2 = (i(vs2za) - i(vs2zb))/(2 - i(vs2za) + i(vs2zb))
let ti3 = (i(vs3za) - i(vs3zb))/(2 - i(vs3za) + i(vs3zb))
let ti4 = (i(vs4za) - i(vs4zb))/(2 - i(vs4za) + i(vs4zb))
let ti5 = (i(vs5za) - i(vs5zb))/(2 - i(vs5za) + i(vs5zb))
let ti6 = (i(vs6za) - i(vs6zb))/(2 - i(vs6za) + i(vs6zb))
let ti7 = (i(vs7za) - i(vs7zb))/(2 - i(vs7za) + i(vs7zb))

* COMMON MODE, VOLTAGE INJECTION
alter @is2za[acmag] = 0
alter @is2zb[acmag] = 0
alter @vs2zc[acmag] = 1
alter @is3za[acmag] = 0
alter @is3zb[acmag] = 0
alter @vs3zc[acmag] = 1
alter @is4za[acmag] = 0
alter @is4zb[acmag] = 0
alter @vs4zc[acmag] = 1
alter @is5za[acmag] = 0
alter @is5zb[acmag] = 0
alter @vs5zc[acmag] = 1
alter @is6za[acmag] = 0
alter @is6zb[acmag] = 0
alter @vs6zc[acmag] = 1
alter @is7za[acmag] = 0
alter @is7zb[acmag] = 0
alter @vs7zc[acmag] = 1
ac dec 20 10 10g
set cmv = $curplot
let tv2 = -v(s2cmo)/v(s2cmi)
let tv3 = -v(s3cmo)/v(s3cmi)
let tv4 = -v(s4cmo)/v(s4cmi)
let tv5 = -v(s5cmo)/v(s5cmi)
let tv6 = -v(s6cmo)/v(s6cmi)
let tv7 = -v(s7cmo)/v(s7cmi)

* COMMON MODE, CURRENT INJECTION
alter @vs2zc[acmag] = 0
alter @is2zc[acmag] = 1
alter @vs3zc[acmag] = 0
alter @is3zc[acmag] = 1
alter @vs4zc[acmag] = 0
alter @is4zc[acmag] = 1
alter @vs5zc[acmag] = 0
alter @is5zc[acmag] = 1
alter @vs6zc[acmag] = 0
alter @is6zc[acmag] = 1
alter @vs7zc[acmag] = 0
alter @is7zc[acmag] = 1
ac dec 20 10 10g
set cmi = $curplot
let ti2 = i(vs2zc)/(1 - i(vs2zc))
let ti3 = i(vs3zc)/(1 - i(vs3zc))
let ti4 = i(vs4zc)/(1 - i(vs4zc))
let ti5 = i(vs5zc)/(1 - i(vs5zc))
let ti6 = i(vs6zc)/(1 - i(vs6zc))
let ti7 = i(vs7zc)/(1 - i(vs7zc))

* LOOP GAINS
* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2). The phase is unwrapped from 10 Hz, where a
* negative-feedback loop sits near 0 degrees.
let fail = 0
let t = ({$dmv}.tv2*{$dmi}.ti2 - 1)/({$dmv}.tv2 + {$dmi}.ti2 + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let ph0 = tph[0]
let fu = 1e99
let phu = 1e99
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if fu > 1e98
  let fail = fail + 1
  echo "loops_back: stage 2 dm loop has no unity crossing"
end
if abs(ph0) > 20
  let fail = fail + 1
  echo "loops_back: stage 2 dm loop starts at $&ph0 degrees, not negative feedback"
end
let pm_dm_stage2 = 180 + phu
let ugf_dm_stage2 = fu/1e6
let t = ({$dmv}.tv3*{$dmi}.ti3 - 1)/({$dmv}.tv3 + {$dmi}.ti3 + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let ph0 = tph[0]
let fu = 1e99
let phu = 1e99
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if fu > 1e98
  let fail = fail + 1
  echo "loops_back: stage 3 dm loop has no unity crossing"
end
if abs(ph0) > 20
  let fail = fail + 1
  echo "loops_back: stage 3 dm loop starts at $&ph0 degrees, not negative feedback"
end
let pm_dm_stage3 = 180 + phu
let ugf_dm_stage3 = fu/1e6
let t = ({$dmv}.tv4*{$dmi}.ti4 - 1)/({$dmv}.tv4 + {$dmi}.ti4 + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let ph0 = tph[0]
let fu = 1e99
let phu = 1e99
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if fu > 1e98
  let fail = fail + 1
  echo "loops_back: stage 4 dm loop has no unity crossing"
end
if abs(ph0) > 20
  let fail = fail + 1
  echo "loops_back: stage 4 dm loop starts at $&ph0 degrees, not negative feedback"
end
let pm_dm_stage4 = 180 + phu
let ugf_dm_stage4 = fu/1e6
let t = ({$dmv}.tv5*{$dmi}.ti5 - 1)/({$dmv}.tv5 + {$dmi}.ti5 + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let ph0 = tph[0]
let fu = 1e99
let phu = 1e99
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if fu > 1e98
  let fail = fail + 1
  echo "loops_back: stage 5 dm loop has no unity crossing"
end
if abs(ph0) > 20
  let fail = fail + 1
  echo "loops_back: stage 5 dm loop starts at $&ph0 degrees, not negative feedback"
end
let pm_dm_stage5 = 180 + phu
let ugf_dm_stage5 = fu/1e6
let t = ({$dmv}.tv6*{$dmi}.ti6 - 1)/({$dmv}.tv6 + {$dmi}.ti6 + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let ph0 = tph[0]
let fu = 1e99
let phu = 1e99
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if fu > 1e98
  let fail = fail + 1
  echo "loops_back: stage 6 dm loop has no unity crossing"
end
if abs(ph0) > 20
  let fail = fail + 1
  echo "loops_back: stage 6 dm loop starts at $&ph0 degrees, not negative feedback"
end
let pm_dm_stage6 = 180 + phu
let ugf_dm_stage6 = fu/1e6
let t = ({$dmv}.tv7*{$dmi}.ti7 - 1)/({$dmv}.tv7 + {$dmi}.ti7 + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let ph0 = tph[0]
let fu = 1e99
let phu = 1e99
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if fu > 1e98
  let fail = fail + 1
  echo "loops_back: stage 7 dm loop has no unity crossing"
end
if abs(ph0) > 20
  let fail = fail + 1
  echo "loops_back: stage 7 dm loop starts at $&ph0 degrees, not negative feedback"
end
let pm_dm_stage7 = 180 + phu
let ugf_dm_stage7 = fu/1e6
let t = ({$cmv}.tv2*{$cmi}.ti2 - 1)/({$cmv}.tv2 + {$cmi}.ti2 + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let ph0 = tph[0]
let fu = 1e99
let phu = 1e99
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if fu > 1e98
  let fail = fail + 1
  echo "loops_back: stage 2 cm loop has no unity crossing"
end
if abs(ph0) > 20
  let fail = fail + 1
  echo "loops_back: stage 2 cm loop starts at $&ph0 degrees, not negative feedback"
end
let pm_cm_stage2 = 180 + phu
let ugf_cm_stage2 = fu/1e6
let t = ({$cmv}.tv3*{$cmi}.ti3 - 1)/({$cmv}.tv3 + {$cmi}.ti3 + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let ph0 = tph[0]
let fu = 1e99
let phu = 1e99
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if fu > 1e98
  let fail = fail + 1
  echo "loops_back: stage 3 cm loop has no unity crossing"
end
if abs(ph0) > 20
  let fail = fail + 1
  echo "loops_back: stage 3 cm loop starts at $&ph0 degrees, not negative feedback"
end
let pm_cm_stage3 = 180 + phu
let ugf_cm_stage3 = fu/1e6
let t = ({$cmv}.tv4*{$cmi}.ti4 - 1)/({$cmv}.tv4 + {$cmi}.ti4 + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let ph0 = tph[0]
let fu = 1e99
let phu = 1e99
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if fu > 1e98
  let fail = fail + 1
  echo "loops_back: stage 4 cm loop has no unity crossing"
end
if abs(ph0) > 20
  let fail = fail + 1
  echo "loops_back: stage 4 cm loop starts at $&ph0 degrees, not negative feedback"
end
let pm_cm_stage4 = 180 + phu
let ugf_cm_stage4 = fu/1e6
let t = ({$cmv}.tv5*{$cmi}.ti5 - 1)/({$cmv}.tv5 + {$cmi}.ti5 + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let ph0 = tph[0]
let fu = 1e99
let phu = 1e99
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if fu > 1e98
  let fail = fail + 1
  echo "loops_back: stage 5 cm loop has no unity crossing"
end
if abs(ph0) > 20
  let fail = fail + 1
  echo "loops_back: stage 5 cm loop starts at $&ph0 degrees, not negative feedback"
end
let pm_cm_stage5 = 180 + phu
let ugf_cm_stage5 = fu/1e6
let t = ({$cmv}.tv6*{$cmi}.ti6 - 1)/({$cmv}.tv6 + {$cmi}.ti6 + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let ph0 = tph[0]
let fu = 1e99
let phu = 1e99
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if fu > 1e98
  let fail = fail + 1
  echo "loops_back: stage 6 cm loop has no unity crossing"
end
if abs(ph0) > 20
  let fail = fail + 1
  echo "loops_back: stage 6 cm loop starts at $&ph0 degrees, not negative feedback"
end
let pm_cm_stage6 = 180 + phu
let ugf_cm_stage6 = fu/1e6
let t = ({$cmv}.tv7*{$cmi}.ti7 - 1)/({$cmv}.tv7 + {$cmi}.ti7 + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let ph0 = tph[0]
let fu = 1e99
let phu = 1e99
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if fu > 1e98
  let fail = fail + 1
  echo "loops_back: stage 7 cm loop has no unity crossing"
end
if abs(ph0) > 20
  let fail = fail + 1
  echo "loops_back: stage 7 cm loop starts at $&ph0 degrees, not negative feedback"
end
let pm_cm_stage7 = 180 + phu
let ugf_cm_stage7 = fu/1e6

* OPEN-LOOP GAIN
* Amplifier gain at 10 Hz with its real load, well below its dominant pole
let a0_stage2 = db({$dmv}.adm2[0])
let a0_stage3 = db({$dmv}.adm3[0])
let a0_stage4 = db({$dmv}.adm4[0])
let a0_stage5 = db({$dmv}.adm5[0])
let a0_stage6 = db({$dmv}.adm6[0])
let a0_stage7 = db({$dmv}.adm7[0])

if fail > 0
  echo "loops_back: no figures"
  quit 1
end
echo "pm_dm_stage2 = $&pm_dm_stage2"
echo "pm_cm_stage2 = $&pm_cm_stage2"
echo "a0_stage2 = $&a0_stage2"
echo "ugf_dm_stage2 = $&ugf_dm_stage2"
echo "ugf_cm_stage2 = $&ugf_cm_stage2"
echo "amp_ua_stage2 = $amps[1]"
echo "pm_dm_stage3 = $&pm_dm_stage3"
echo "pm_cm_stage3 = $&pm_cm_stage3"
echo "a0_stage3 = $&a0_stage3"
echo "ugf_dm_stage3 = $&ugf_dm_stage3"
echo "ugf_cm_stage3 = $&ugf_cm_stage3"
echo "amp_ua_stage3 = $amps[2]"
echo "pm_dm_stage4 = $&pm_dm_stage4"
echo "pm_cm_stage4 = $&pm_cm_stage4"
echo "a0_stage4 = $&a0_stage4"
echo "ugf_dm_stage4 = $&ugf_dm_stage4"
echo "ugf_cm_stage4 = $&ugf_cm_stage4"
echo "amp_ua_stage4 = $amps[3]"
echo "pm_dm_stage5 = $&pm_dm_stage5"
echo "pm_cm_stage5 = $&pm_cm_stage5"
echo "a0_stage5 = $&a0_stage5"
echo "ugf_dm_stage5 = $&ugf_dm_stage5"
echo "ugf_cm_stage5 = $&ugf_cm_stage5"
echo "amp_ua_stage5 = $amps[4]"
echo "pm_dm_stage6 = $&pm_dm_stage6"
echo "pm_cm_stage6 = $&pm_cm_stage6"
echo "a0_stage6 = $&a0_stage6"
echo "ugf_dm_stage6 = $&ugf_dm_stage6"
echo "ugf_cm_stage6 = $&ugf_cm_stage6"
echo "amp_ua_stage6 = $amps[5]"
echo "pm_dm_stage7 = $&pm_dm_stage7"
echo "pm_cm_stage7 = $&pm_cm_stage7"
echo "a0_stage7 = $&a0_stage7"
echo "ugf_dm_stage7 = $&ugf_dm_stage7"
echo "ugf_cm_stage7 = $&ugf_cm_stage7"
echo "amp_ua_stage7 = $amps[6]"
.endc
.end
