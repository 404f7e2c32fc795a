Brolift amplifier loop-gain testbench

* SUPPLY
Vdd vdda 0 {vdd}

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
Xs1sw s1sp s1sn s1xp s1xn s1vcm s1vsum s1vrp s1vrn s1pb1 s1pb2 s1pb3 s1pb4 s1pb5 s1pb6 s1pb7 s1pc8 s1pc4 s1pc2 s1pc1 s1pc0 s1pst
+ s1nb1 s1nb2 s1nb3 s1nb4 s1nb5 s1nb6 s1nb7 s1nc8 s1nc4 s1nc2 s1nc1 s1nc0 s1nst s1p1 s1p1b s1p1e s1p2 s1pre s1pd s1trk
+ s1lo s1lo s1lo s1lo s1lo s1lo s1lo s1lo s1lo s1lo s1lo s1lo s1lo s1lo s1lo s1lo
+ s1lo s1lo s1lo s1hi s1hi s1hi vdda 0 brolift_s1_switch
Xs1ota s1sn s1sp s1yp s1yn s1xp s1xn s1vcm s1vsum s1ctl s1cref s1p1 s1p2 s1pre s1pd s1ib vdda 0 brolift_s1_ota
Cs1wsp s1sp 0 20f $ wire
Cs1wsn s1sn 0 20f $ wire
Cs1wxp s1xp 0 30f $ wire
Cs1wxn s1xn 0 30f $ wire
Cs1wsum s1vsum 0 10f $ wire
* In the circuit the summing nodes and the CMFB control keep their p2 levels by charge, which
* .op cannot see. Two DC servos stand in for that charge, through 10 Mohm: CF moves the summing
* nodes by beta times the output common-mode error, and Cc and Cs move the control by their
* share of the control node's capacitance, about 0.4 of it.
* They belong to the testbench only. Their corners lie below 100 kHz, far under crossover.
Es1srv s1srv 0 value={v(s1vsum) + 0.17 * ((v(s1yp) + v(s1yn)) / 2 - v(s1vcm))}
Es1csv s1csv 0 value={v(s1cref) + 0.4 * ((v(s1yp) + v(s1yn)) / 2 - v(s1vcm))}
Rs1dcp s1sp s1srv 10Meg
Rs1dcn s1sn s1srv 10Meg
Rs1ctl s1ctl s1csv 10Meg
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
.endc
.end
