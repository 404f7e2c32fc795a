Brolift stage 1 sampling network testbench

* The sampling network of stage 1 on its own: both bootstrapped switches, both arrays, the
* summing-node switches and the sub-ADC comparators on the input pins. The amplifier is placed
* only to supply vsum. Its inputs sit on vsum and CF's bottom plates stay on VCM, so in the
* hold the summing nodes see nothing but linear capacitors to fixed levels, and their voltage
* reads the sampled charge. The decisions are held at D1 = 0, so the plates go to the same
* references in every hold.

.include cells/brolift_s1_ota.spice
.include cells/brolift_s1_array.spice
.include cells/brolift_s1_switch.spice

* RECORD
* 15 cycles in 32 samples, 4.69 MHz, -1 dBFS, which keeps the run under ten minutes. The
* first sample is taken at 448 ns, once PRESET has been low for two periods.
.param fin = 4.6875e6
.param amp = 0.35649

* SUPPLY AND REFERENCES
Vdd vdda 0 {vdd}
Vrp vrefp_s 0 1.3
Rrp vrefp_s vrefp 25
Vrn vrefn_s 0 0.5
Rrn vrefn_s vrefn 25
Vcm vcm_s 0 0.9
Rcm vcm_s vcm 25

* INPUT
Vinp inp_s 0 SIN(0.9 {amp} {fin})
Vinn inn_s 0 SIN(0.9 {-amp} {fin})
Rinp inp_s vinp 25
Rinn inn_s vinn 25

* CLOCK, POWER-DOWN AND PRESET
Vphi1 phi1_s 0 PULSE(0 {vdd} 0.5n 0.5n 0.5n 47n 100n)
Vphi2 phi2_s 0 PULSE(0 {vdd} 50n 0.5n 0.5n 48n 100n)
Rphi1 phi1_s phi1 50
Rphi2 phi2_s phi2 50
Vpd pd_s 0 0
Rpd pd_s pd 50
Vpre pre_s 0 PWL(0 {vdd} 200.5n {vdd} 201n 0)
Rpre pre_s preset 50

* HELD DECISIONS AND CALIBRATION OFF
Vhi hi_s 0 {vdd}
Rhi hi_s hi 50
Vlo lo_s 0 0
Rlo lo_s lo 50

* CLOCKS, BIAS AND LADDER
Xclk phi1 phi2 pd p1 p1b p1e p1eb p2 p2b p2e p2eb cka ckb vdda 0 brolift_clkgen
Xbias pd ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdda 0 brolift_bias
Xlad vrefp vrefn pd t065 t070 t075 t080 t085 t090 t095 t100 t105 t110 t115 vdda 0 brolift_ladder

* SAMPLING NETWORK
Xbootp vinp pb1 pb2 pb3 pb4 pb5 pb6 pb7 pc8 pc4 pc2 pc1 pc0 trk pd vdda 0 brolift_bootstrap
Xbootn vinn nb1 nb2 nb3 nb4 nb5 nb6 nb7 nc8 nc4 nc2 nc1 nc0 trk pd vdda 0 brolift_bootstrap
Xarrp sp pb1 pb2 pb3 pb4 pb5 pb6 pb7 pc8 pc4 pc2 pc1 pc0 pst vcm 0 brolift_s1_array
Xarrn sn nb1 nb2 nb3 nb4 nb5 nb6 nb7 nc8 nc4 nc2 nc1 nc0 nst vcm 0 brolift_s1_array
Xdec trk sumb rsta en enb h_b1 h_b2 h_b3 h_b4 h_b5 h_b6 h_b7 h_c8 h_c4 h_c2 h_c1 h_st
+ p1 p1b p1e p2 preset pd lo lo lo
+ lo lo lo lo lo lo lo
+ lo lo lo lo lo lo
+ lo lo lo hi hi hi vdda 0 brolift_s1_decode
Xsw sp sn resp resn vcm vsum vrefp vrefn
+ pb1 pb2 pb3 pb4 pb5 pb6 pb7 pc8 pc4 pc2 pc1 pc0 pst
+ nb1 nb2 nb3 nb4 nb5 nb6 nb7 nc8 nc4 nc2 nc1 nc0 nst sumb rsta en enb
+ h_b1 h_b2 h_b3 h_b4 h_b5 h_b6 h_b7 h_c8 h_c4 h_c2 h_c1 h_st vdda 0 brolift_s1_switch
Xota vsum vsum resp resn resp resn vcm vsum ctl cref p1 p2 preset pd ib1 vdda 0 brolift_s1_ota
Cwsp sp 0 20f $ wire
Cwsn sn 0 20f $ wire
Cwrp resp 0 30f $ wire
Cwrn resn 0 30f $ wire
Cwsum vsum 0 10f $ wire

* SUB-ADC INPUT LOAD
Xcmp0 vinp vinn t065 t115 cka d1_0 d1_0b vdda 0 brolift_comparator
Xcmp1 vinp vinn t075 t105 cka d1_1 d1_1b vdda 0 brolift_comparator
Xcmp2 vinp vinn t085 t095 cka d1_2 d1_2b vdda 0 brolift_comparator
Xcmp3 vinp vinn t095 t085 cka d1_3 d1_3b vdda 0 brolift_comparator
Xcmp4 vinp vinn t105 t075 cka d1_4 d1_4b vdda 0 brolift_comparator
Xcmp5 vinp vinn t115 t065 cka d1_5 d1_5b vdda 0 brolift_comparator

.control
set num_threads=1
option klu

* The default tolerance leaves a few hundred microvolts of scatter on the held charge, about
* the size of the spurs being measured, so it is tightened ten times.
option reltol=1e-4

* Only the summing nodes are kept, and the run ends at the last sample.
save sp sn
tran 0.5n 3.6u 0 1n

* SAMPLES
* Each sample is read 1 ns before PHI2 falls at the pins, at the end of its hold. The
* summing-node difference is turned into the input it represents by the total capacitance
* on a summing node over CS, 164 Cu plus the wire over 128 Cu, and by its sign.
let count = 32
let times = vector(count)
let values = vector(count)
let vtop = v(sp) - v(sn)
let k = 0
while k < count
  let at_time = 497.5e-9 + k * 100e-9
  let vread = 1e9
  meas tran vread find vtop at=$&at_time
  if vread gt 1e8
    echo "sampler: no sample at $&at_time s"
    quit 1
  end
  let times[k] = at_time
  let values[k] = -1.304 * vread
  let k = k + 1
end

setplot new
let sample_time = tran1.times
let sample_value = tran1.values
set wr_vecnames
set wr_singlescale
wrdata samples.txt sample_value
.endc
.end
