Brolift input-referred noise estimate

* ngspice has no periodic noise analysis, so the figure is an estimate. Each amplifier is
* held in its amplification network by static clocks, .noise gives its output noise
* integrated from 100 kHz to 10 GHz, and that is referred to the input by the gains ahead of
* it. The sampling terms are kT/C of the capacitance each summing node holds, referred to
* the input by the same gains. The four terms are uncorrelated and add in power.

.include cells/brolift_mdac15_array.spice
.include cells/brolift_ota_miller.spice
.include cells/brolift_s1_array.spice
.include cells/brolift_s1_switch.spice
.include cells/brolift_s1_ota.spice

* SUPPLY, REFERENCES AND BIAS
Vdd vdda 0 {vdd}
Vrp vrefp_s 0 1.3
Rrp vrefp_s vrefp 25
Vrn vrefn_s 0 0.5
Rrn vrefn_s vrefn 25
Vcm vcm_s 0 0.9
Rcm vcm_s vcm 25
Vin in_s 0 0.9 ac 1
Rinp in_s vinp 25
Rinn in_s vinn 25
Xbias pd ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdda 0 brolift_bias

* STATIC CLOCKS
* p2 high: stage 1 amplifies, stage 2 samples its residue. Stage 2 alone is also run in its
* amplify phase below, so its own phase lines are separate.
Vp1 p1_s 0 0
Rp1 p1_s p1 50
Vp1b p1b_s 0 {vdd}
Rp1b p1b_s p1b 50
Vp1e p1e_s 0 0
Rp1e p1e_s p1e 50
Vp2 p2_s 0 {vdd}
Rp2 p2_s p2 50
Vp2b p2b_s 0 0
Rp2b p2b_s p2b 50
Vp2e p2e_s 0 {vdd}
Rp2e p2e_s p2e 50
Vp2eb p2eb_s 0 0
Rp2eb p2eb_s p2eb 50
Vpd pd_s 0 0
Rpd pd_s pd 50
Vpre pre_s 0 0
Rpre pre_s preset 50
Vhi hi_s 0 {vdd}
Rhi hi_s hi 50
Vlo lo_s 0 0
Rlo lo_s lo 50

* STAGE 1 IN ITS AMPLIFICATION NETWORK
* D1 = 0, so half of every array sits on each reference.
Xbootp vinp pb1 pb2 pb3 pb4 pb5 pb6 pb7 pc8 pc4 pc2 pc1 pc0 trk pd vdda 0 brolift_bootstrap
Xbootn vinn nb1 nb2 nb3 nb4 nb5 nb6 nb7 nc8 nc4 nc2 nc1 nc0 trk pd vdda 0 brolift_bootstrap
Xarrp sp pb1 pb2 pb3 pb4 pb5 pb6 pb7 pc8 pc4 pc2 pc1 pc0 pst resp 0 brolift_s1_array
Xarrn sn nb1 nb2 nb3 nb4 nb5 nb6 nb7 nc8 nc4 nc2 nc1 nc0 nst resn 0 brolift_s1_array
Xdec trk sumb rsta en enb h_b1 h_b2 h_b3 h_b4 h_b5 h_b6 h_b7 h_c8 h_c4 h_c2 h_c1 h_st
+ p1 p1b p1e p2 preset pd lo lo lo
+ lo lo lo lo lo lo lo
+ lo lo lo lo lo lo
+ lo lo lo hi hi hi vdda 0 brolift_s1_decode
Xsw sp sn resp resn vcm vsum vrefp vrefn
+ pb1 pb2 pb3 pb4 pb5 pb6 pb7 pc8 pc4 pc2 pc1 pc0 pst
+ nb1 nb2 nb3 nb4 nb5 nb6 nb7 nc8 nc4 nc2 nc1 nc0 nst sumb rsta en enb
+ h_b1 h_b2 h_b3 h_b4 h_b5 h_b6 h_b7 h_c8 h_c4 h_c2 h_c1 h_st vdda 0 brolift_s1_switch
Xota sn sp resp resn resp resn vcm vsum vctl cref p1 p2 preset pd ib1 vdda 0 brolift_s1_ota
Cwsp sp 0 20f $ wire
Cwsn sn 0 20f $ wire
Cwrp resp 0 30f $ wire
Cwrn resn 0 30f $ wire
Cwsum vsum 0 10f $ wire

* STAGE 2 SAMPLING NETWORK
* 250 fF a side on the residue, as stage 2 holds it while p2 is high
XMlpn resp p2 lp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in stage 2
XMlpp resp p2b lp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as in stage 2
XClp mp lp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 250 fF
XMlps mp p2e vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in stage 2
XMlpt mp p2eb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as in stage 2
Clpc resp 0 10f $ wire and comparator gates
XMlnn resn p2 ln 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in stage 2
XMlnp resn p2b ln vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as in stage 2
XCln mn ln sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 250 fF
XMlns mn p2e vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in stage 2
XMlnt mn p2eb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as in stage 2
Clnc resn 0 10f $ wire and comparator gates

* STAGE 2 IN ITS AMPLIFICATION NETWORK
* D = 0, input on VCM, loaded by the 125 fF that stage 3 samples.
Va1 a1_s 0 {vdd}
Ra1 a1_s a1 50
Va1b a1b_s 0 0
Ra1b a1b_s a1b 50
Xs2arr vcm vcm s2sp s2sn s2op s2on s2vsum vrefp vrefn vcm lo hi lo hi a1 a1b lo hi vdda 0 brolift_mdac15_array csample=250f
Xs2amp s2sn s2sp s2op s2on s2cm s2cm s2vsum vcm lo hi a1 a1b preset pd ib2 vdda 0 brolift_ota_miller csample=250f
XC3p s2op 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 $ stage 3 sampling, 125 fF
XC3n s2on 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 $ stage 3 sampling, 125 fF

* OPERATING-POINT FIXTURES
* In the amplify phase the summing nodes and the CMFB control nodes hold their levels by
* charge, so .op would leave them to the leakage of the switches around them, which reaches
* nanoamperes at 125 C. The summing nodes are tied to vsum through 100 Mohm, which keeps them
* within 5 mV of it at 125 C and corners near 1 kHz, two decades under the 100 kHz where the
* integration starts, so the ties add under 8 uV at the input. Noise below 100 kHz changes
* slower than a conversion and is left out. Each control node is tied through 1 Mohm to a
* source that the control block below moves until the output common mode is at VCM. Those
* ties carry common mode only, which the differential output does not see.
Rfsp sp vsum 100Meg
Rfsn sn vsum 100Meg
Rfctl vctl vfctl 1Meg
Vfctl vfctl 0 0.7
Rf2sp s2sp s2vsum 100Meg
Rf2sn s2sn s2vsum 100Meg
Rf2cm s2cm vf2cm 1Meg
Vf2cm vf2cm 0 0.7

.control
set num_threads=1

* OPERATING POINT
* Both control sources are found by bisection, so that each output common mode lands on
* VCM. The common-mode gain from a control node is in the hundreds, so the output sits on a
* rail for most of the range. Every op opens a new plot, so the state is kept in variables.
set xl1 = 0
set xl2 = 0
alter Vfctl dc = $xl1
alter Vf2cm dc = $xl2
op
let el1 = (v(resp) + v(resn)) / 2 - 0.9
let el2 = (v(s2op) + v(s2on)) / 2 - 0.9
let top = v(vdda)
set el1 = "$&el1"
set el2 = "$&el2"
set xh1 = "$&top"
set xh2 = "$&top"
repeat 24
  let xm1 = ($xl1 + $xh1) / 2
  let xm2 = ($xl2 + $xh2) / 2
  set xm1 = "$&xm1"
  set xm2 = "$&xm2"
  alter Vfctl dc = $xm1
  alter Vf2cm dc = $xm2
  op
  let e1 = (v(resp) + v(resn)) / 2 - 0.9
  let e2 = (v(s2op) + v(s2on)) / 2 - 0.9
  if e1 * ($el1) gt 0
    set xl1 = $xm1
    set el1 = "$&e1"
  else
    set xh1 = $xm1
  end
  if e2 * ($el2) gt 0
    set xl2 = $xm2
    set el2 = "$&e2"
  else
    set xh2 = $xm2
  end
end
alter Vfctl dc = $xm1
alter Vf2cm dc = $xm2
op
let e1 = abs((v(resp) + v(resn)) / 2 - 0.9)
let e2 = abs((v(s2op) + v(s2on)) / 2 - 0.9)
if e1 gt 1m
  echo "noise: stage 1 output common mode is $&e1 V from VCM"
  quit 1
end
if e2 gt 1m
  echo "noise: stage 2 output common mode is $&e2 V from VCM"
  quit 1
end

* GAINS
* Residue gain of stage 1 from the stage 1 testbench at tt, and the nominal stage 2 gain
set g1 = 3.73
set g2 = 2

* SAMPLING
* Bottom-plate sampling leaves kT times the summing-node capacitance as charge on each side,
* which is kT Ctot / CS^2 at the input. Ctot is CS, CF and the step group (164 Cu), the wire
* and the amplifier's input capacitance. Stage 2 holds kT/C on 250 fF a side and is referred
* back through G1. The temperature is the run's, read from a source resistor.
let kelvin = @rrp[temp] + 273.15
let kt = 1.380649e-23 * kelvin
let cunit = 7.8f
let cs = 128 * cunit
let cx = 20f + abs(@m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg])
let ctot = 164 * cunit + cx
let vs = sqrt(2 * kt * ctot / (cs * cs))
let vs2 = sqrt(2 * kt / 250f) / $g1
set v_sampling = "$&vs"
set v_stage2_sampling = "$&vs2"

* STAGE 1 AMPLIFIER
noise v(resp, resn) Vin dec 20 100k 10g
let va1 = abs(onoise_total) / $g1
set v_amp1 = "$&va1"

* STAGE 2 AMPLIFIER
noise v(s2op, s2on) Vin dec 20 100k 10g
let va2 = abs(onoise_total) / ($g1 * $g2)
set v_amp2 = "$&va2"

let noise_sampling_uv = $v_sampling * 1e6
let noise_amp1_uv = $v_amp1 * 1e6
let noise_stage2_uv = sqrt(($v_stage2_sampling)^2 + ($v_amp2)^2) * 1e6
let input_uv = sqrt(noise_sampling_uv^2 + noise_amp1_uv^2 + noise_stage2_uv^2)
echo "noise_sampling_uv = $&noise_sampling_uv"
echo "noise_amp1_uv = $&noise_amp1_uv"
echo "noise_stage2_uv = $&noise_stage2_uv"
echo "input_uv = $&input_uv"
.endc
.end
