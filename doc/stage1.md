# Stage 1

Stage 1 is a 2.5-bit non-flip-around MDAC with bottom-plate sampling. Each side samples the input through
one bootstrapped switch onto 128 unit capacitors, and a telescopic amplifier of deliberately low gain
(33 to 39 dB) drives the residue G1·(Vin - D1·Vref/4) into stage 2 with G1 of 3.6 to 3.76. The same
array is the calibration DAC, and a group of four further units supplies the calibration step.

## Blocks

| Cell | Contents |
|---|---|
| brolift_bootstrap | one pump a side (CB = 0.5 pF, five MIM pieces) and twelve switch legs, one a bottom plate, sized with its capacitance |
| brolift_s1_array | one side: 7 blocks of 16 Cu, the split block 8-4-2-1-1, step group of 4 Cu, CF of 32 Cu, 12 dummies (the layout draws a ring of 60) |
| brolift_s1_switch | summing-node switches, CF reset and the DAC drivers of both sides, each with its NAND and NOR |
| brolift_s1_decode | tracking, reset and drive enables, decision select, level decode and the plate levels, a schematic cell that is not drawn |
| brolift_mdac1 | the drawn block: both arrays, the switches and drivers and the amplifier |
| brolift_s1_ota | telescopic cascode with a regular-Vt tail, its bias, the switched-capacitor CMFB and the loop that sets its reference |
| brolift_s1_comparator | one comparator of the sub-ADC: two input capacitors with their switches, a StrongARM latch and an SR latch |
| brolift_stage1 | the parent: two bootstraps, brolift_mdac1, brolift_s1_decode and six brolift_s1_comparator |

Cu = 7.8 fF (1.83 um square MIM), so CS = 1 pF, CF = 250 fF and the step is 31 fF a side. Every unit is
its own instance.

## Ports

| Cell | Ports |
|---|---|
| brolift_bootstrap | vin b1 b2 b3 b4 b5 b6 b7 c8 c4 c2 c1 c0 trk pd vdda vssa |
| brolift_s1_array | top b1 b2 b3 b4 b5 b6 b7 c8 c4 c2 c1 c0 st cf vssa |
| brolift_s1_switch | sp sn resp resn vcm vsum vrefp vrefn, pb1..pb7 pc8 pc4 pc2 pc1 pc0 pst, nb1..nb7 nc8 nc4 nc2 nc1 nc0 nst, sumb rsta en enb, h_b1..h_b7 h_c8 h_c4 h_c2 h_c1 h_st, vdda vssa |
| brolift_s1_decode | trk sumb rsta en enb h_b1..h_b7 h_c8 h_c4 h_c2 h_c1 h_st, p1 p1b p1e p2 preset pd cal cal_step cal_down cal_level6..0 cal_d1_5..0 d1_5..0 vdda vssa |
| brolift_mdac1 | pb1..pc0, nb1..nc0, resp resn vrefp vrefn vcm p1 p2 preset pd ib sumb rsta en enb h_b1..h_c1 h_st vdda vssa |
| brolift_s1_ota | inp inn outp outn senp senn vcm vsum vctl vref p1 p2 preset pd ib vdda vssa |
| brolift_s1_comparator | inp inn refp refn vcm p1 p1b p2 ck q qb vdda vssa |

senp and senn are the CMFB sense inputs. The parent ties them to the outputs, and the loop testbench breaks
the loop between the outputs and them. vctl and vref bring out the CMFB control and its reference for the loop testbench and
are unconnected in the parent.

## Operation

In p1 the bootstrapped legs put the input on every bottom plate, the summing nodes sit at vsum and the
outputs at VCM, which also resets CF. p1e opens the summing-node switches 0.5 ns before p1 ends, so the
sample is taken on the summing nodes. In p2 the DAC drivers put each thermometer block on a reference by its
held decision (a high decision puts the p-side block on VREFP and the n-side block on VREFN), block 7 on
VREFP and the split block on VREFN. The p-side residue then rises with vinp, as G1·(Vin - D1·Vref/4) asks.
The drivers are enabled by p2 alone, so a decision that changes during sampling never reaches the array. The
step group stays on VREFP (p side) in both phases.

In calibration (cal high) the bootstrapped legs stay off. The drivers are enabled in p1 too and put level j
on the plates: j>>4 whole blocks and the 8-4-2-1 pieces by cal_level[3:0] on VREFP, the rest on VREFN, mirrored
on the n side. In p2 cal_d1 replaces the comparator decisions. With cal_step high the step group moves
between the phases. cal_down high samples it on VREFN and amplifies on VREFP, which lowers the residue by the
step (50 mV at the input, 32 LSB), and cal_down low does the opposite and raises it.

## Amplifier

A regular-Vt tail sets the pair current, about 40 IB in all. The pair's gates are the summing nodes, which
sample vsum in p1 and hold their common mode by charge in p2. The plates that sampled the input move in p2 to
references centred on 0.9 V, so an input common mode of 0.85 or 0.95 V moves the summing nodes about 37 mV
up or down, and the tail keeps the pair's gm through that. vsum is the gate of a regular-Vt diode that takes
IB, while the pair is low-Vt, so the summing nodes sit one threshold step above the pair's Vgs and that step
is the tail's headroom: 45 to 140 mV over the corners and the input common mode, least at ss_cold with
0.95 V, where the tail is near the edge of saturation. The diode is a resistor-biased cascode stack (IB
through 21 kohm), which holds its drain near the pair's drains, because the 0.15 um devices change their
current by more than two times between 0.3 and 1 V of Vds. The summing-node switches are 8 um wide, because
vsum reaches 0.78 V at ss_cold, where 4 um switches no longer settled the summing nodes within p1 (see the
failure note on stage-1 settling with a high input common mode).

| Device | Type | W/L (um) | Role |
|---|---|---|---|
| XM1, XM2 | nfet_01v8_lvt | 60/0.15 | input pair, about 20 IB a side |
| XMt | nfet_01v8 | 140/0.15 | tail, gate at vsum |
| XM3, XM4 | nfet_01v8_lvt | 36/0.15 | NMOS cascodes, gate at ib |
| XM5, XM6 | pfet_01v8_lvt | 100/0.35 | PMOS cascodes |
| XM7, XM8 | pfet_01v8_lvt | 100/0.35 | loads, gate at vctl |
| XMbias, XMbc, XRn | nfet_01v8, nfet_01v8_lvt, res_high_po | 3/0.15, 3.6/0.15, 21 kohm | IB diode stack, sets vsum and the NMOS cascode gate |
| XMref | pfet_01v8_lvt | 10/0.35 | load replica at 2 to 3 IB, the start value of the CMFB reference |
| XMpb, XRp | pfet_01v8_lvt | 20/0.35, 13.5 kohm | PMOS cascode gate, one drop below a copy of its Vsg |
| XRsha, XRshb | res_high_po | 0.35/203 each, 400 kohm in all | across the outputs, sets A0 near 38 dB, its middle cmx is the output common mode |
| Cc, Cs | MIM | 80 fF, 40 fF | CMFB, Cs/Cc = 1/2 |
| XChs | MIM | 0.2 pF | tracks cmx in the sharing phase and holds its last value |
| XMea1, XMea2 | nfet_01v8_lvt | 4/3 | reference-loop amplifier pair, held cmx against VCM |
| XMep1, XMep2 | pfet_01v8_lvt | 64/2 | its mirror on VDDA, wide so the output reaches within 0.12 V of VDDA at ff_hot |
| XMet1, XMet2 | nfet_01v8 | 2.4/0.15, stacked | its tail, IB/3 from vsum |
| XCref | MIM | 1 pF | holds the CMFB reference vref |
| XMhd1 to XMhd10 | pfet_01v8 | 30/0.25 each, 300 in all | regular-Vt header of the PMOS loads, off in PD |
| XMhdr1, XMhdr2 | pfet_01v8 | 30/0.25 each, 60 in all | regular-Vt header of the replicas, off in PD |

vctl is tied to the reference vref in p1 and during PRESET, while the outputs sit at VCM, so every p2 starts
from the same CMFB state. In p2 Cc and Cs sense the output common mode onto vctl. This CMFB only copies the
common-mode error onto the load gates, scaled by its capacitor share, so the output common mode is right
only when vref is the load bias that the pair current asks for. A replica cannot give that bias. The PMOS
replica is a plain diode, because a low-Vt PMOS at 125 C has only about 0.23 V of Vsg, too little to stack
a cascode under its gate, and its Vsd is then its Vsg (0.62 V at ss_cold, 0.22 V at ff_hot) while the loads
run at 0.1 to 0.35 V. With the diode as the reference, before the tail was added, the output common mode
sat at 0.84 V at ss_cold and 0.99 V at ff_hot (see the failure note on the stage-1 output common mode).

A slow loop therefore sets vref. The 400 kohm resistor across the outputs is split in two, and its middle
cmx is the output common mode. XChs tracks cmx through the CMFB sharing phase and holds its value at the
end of p2, where stage 2 samples. In the next charge phase an amplifier integrates that held value against
VCM onto the 1 pF of XCref and the load gates, which are joined then. In the sharing phase the amplifier's
input sits on VCM, so no current flows. The live common mode is not used, because during sampling the
outputs fight the reset switches and sit some 25 mV away from VCM, and its average over the amplify phase
missed the end value by up to 16 mV. The loop stops when the common mode at the end of the amplify phase
is VCM, whatever the corner and the input common mode. PRESET ties vref to the replica diode, so the loop
starts up to 171 mV away (ff_hot, 0.95 V) and brings the error inside 20 mV by the fifth conversion. The
logic marks words valid from the tenth rising edge after PRESET falls, whose word is that fifth conversion,
because the fourth still read 22 to 25 mV at ss_cold and ff_hot in the s1_cm runs. The amplifier draws IB/3 through
its mirror on VDDA, and in PD its tail is off and vref is pulled to VDDA. At ff, 1.98 V and 125 C in PD
its mirror then carries 1.2 nA and its tail 2.4 nA (a copy of the powerdown deck at ff_hot and 125 C
that saves those device currents, schematic).

The cascodes alone give 41 to 42 dB at tt and ss_cold, which put G1 within 0.08 of its 3.9 limit at
ss_cold. A 400 kohm poly resistor across the outputs brings A0 to 38 to 39 dB there. It loads the hot corners
less, where the cascodes themselves are weaker, so it also narrows the spread of A0 over temperature.

Every switch that passes a level near mid-rail (CF reset, CMFB, the summing-node switches) is a low-Vt
device, because the regular-Vt PMOS has a threshold near 1 V and does not conduct at 0.9 V at 1.62 V and -40 C.

## Sub-ADC

Six brolift_s1_comparator decide D1 when p1e falls, at thresholds of -500, -300, -100, 100, 300 and 500 mV.
Each compares the difference of its input with the difference of a tap pair from the ladder, symmetric
about 0.9 V and swapped for the negative thresholds.

Each side has a 100 fF capacitor. In p2 its bottom plate sits on the tap and its top plate on VCM. In p1
the top plate floats and the bottom plate follows the input pin, so the latch gates sit at
VCM + a(vinp - refp) and VCM + a(vinn - refn), with a near 0.85. One input pair then compares two small
differences near VCM, whatever the input common mode. A pair on the pins and a pair on the taps, as in the
comparator of the later stages, weighed one pin against one tap at the outer thresholds, where the pin on
0.65 V left its device nearly off at ss_cold, and the threshold moved 2.25 mV for each mV of input common
mode (see the failure note on the stage-1 comparator).

- The latch and the SR latch are those of the later stages, with one pair of 4/0.6 um input devices.
- The input switches are wide (8 um NMOS, 16 um PMOS). When the latch fires, the channel charge of the pair
  kicks the floating plates, and through 1 um switches that kick reached 140 mV, more on the side whose
  switch passed the higher level, and turned decisions over.
- The top-plate reset opens on p2 and on the first of four local inverters of p2, the taps on the
  third and fourth, so the top plates are released before the taps and the taps' channel charge lands
  on driven bottom plates. At ss_cold the reset opens 331 ps after p2 falls and the first tap 526 ps
  after it (one comparator, p2 through 50 ohm). Driven from the global p2b, the reset had opened after
  the taps there and stored up to about 10 mV of tap charge. The input switches are still on while the
  latch decides, because p1 falls 0.48 ns (ff_hot) to 0.97 ns (ss_cold) after p1e, so they hold the
  plates through the kick.
- The input-referred offset of one comparator with its tap is 4.7 mV sigma over 8 mismatch samples at tt
  (`signoff sim signoff/brolift.toml s1_comparators --corner tt`, schematic). The threshold margins below
  are held against the 30 mV (3 sigma) that the plan allows.

## Results

### Input common mode

The s1_cm testbench runs stage 1 with its clock generator, bias, ladder and the real stage 2 as load, at an
input common mode vincm of 0.85 or 0.95 V, with one differential level a conversion from mid-scale to near
full scale. It reads the output common mode where stage 2 samples, from the fifth conversion after PRESET
on. A copy of each stage-1 comparator at vincm, and of each stage-2 comparator at the live common mode of
the stage-1 outputs, finds its own threshold by halving a step of 24 mV nine times, which places it to
0.1 mV. The margins are the room of the worst threshold to the edge of its redundancy, 100 mV in stage 1
and 200 mV in stage 2, and the rows ask for the 30 mV that the plan allows for the 3-sigma comparator
offset. Figures from `signoff sim signoff/brolift.toml s1_cm --corner C --at vincm=0.85,0.95`, schematic.

| Figure | tt 0.85 | tt 0.95 | ss_cold 0.85 | ss_cold 0.95 | ff_hot 0.85 | ff_hot 0.95 | Limit |
|---|---|---|---|---|---|---|---|
| ocm_error_mv | 11.0 | 3.4 | 11.3 | 4.9 | 3.1 | 18.7 | at most 20 |
| s1_margin_mv | 100.0 | 92.4 | 98.1 | 77.4 | 97.8 | 97.8 | at least 30 |
| s2_margin_mv | 175.9 | 200.0 | 163.9 | 188.6 | 199.9 | 193.9 | at least 30 |
| thr3, thr2, thr1 (mV) | -100.0, -300.0, -500.0 | -104.0, -307.6, -505.2 | -99.8, -299.8, -498.1 | -84.8, -277.4, -493.3 | -99.1, -298.2, -497.8 | -99.6, -299.6, -502.2 | -100, -300, -500 nominal |
| stage-2 high threshold (mV) | 224.1 | 200.0 | 236.1 | 211.4 | 200.1 | 193.9 | 200 nominal |

The stage-1 thresholds are symmetric about zero to the last digit, because the deck and the comparators
are. At tt and 0.85 V all six land within 0.02 mV of nominal, which looks too regular and has not been
traced. At ss_cold the three inner pairs move inwards
by up to 22 mV at vincm = 0.95 V, which we have not traced yet. The output common mode starts up to 170 mV
off at the first conversion after PRESET (ff_hot, 0.95 V) and is inside 20 mV from the fifth conversion.
At ff_hot and 0.95 V it settles near +15 mV rather than zero, because the reference there lies within
about 0.15 V of VDDA, where the loop amplifier's mirror leaves saturation. Each corner takes 5 to 11
minutes of CPU for the two input common modes.

The whole converter was also run on its DC staircase at ss_cold with the input common mode at 0.85 V
(`make staircase-cm`, that is `signoff sim signoff/brolift.toml adc_dc_cm --corner ss_cold`, schematic,
17 CPU-minutes). Its post script failed, because the pairs sit at the thresholds measured at 0.9 V and the
inner ones move by about 10 mV at 0.85 V (-99.8 and -299.8 mV in s1_cm against -88.7 and -295.2 mV), so
four pairs did not bracket a change of D1. Read from its code log with the same endpoint fit, every level
lies within 1.02 LSB of the line, and the words at -1.0 and +1.0 FS are 3 and 4093 without OVR, while
-1.05 and +1.05 FS clip with OVR. A record with pairs at the 0.85 V thresholds has not been run.

### Residue, calibration and loops

With the present cells, `signoff sim signoff/brolift.toml loops --corner C` (schematic) gives
pm_dm_stage1 = 98.0 deg, pm_cm_stage1 = 94.7 deg and a0_stage1 = 38.4 dB at tt, 108.3 deg,
101.1 deg and 39.0 dB at ss_cold, and 99.3 deg, 95.4 deg and 35.2 dB at ff_hot.

The stage1 testbench is written by scripts/stage1_deck.py from its conversion schedule. Its thresholds
come from the same halving search as in s1_cm, at an input common mode of 0.9 V, and it prints thr1 to
thr6 in mV. The settling worst case is always the full-scale input. The figures below are from
`signoff sim signoff/brolift.toml stage1 --corner C` on the present cells (schematic). Each corner took
192 to 202 CPU-seconds.

| Figure | tt | ss_cold | ff_hot | Limit or target |
|---|---|---|---|---|
| gain (V/V) | 3.732 | 3.760 | 3.610 | 3.2 to 3.9 |
| settle_ns | 18.8 | 26.0 | 13.7 | at most 42 |
| cal_step_lsb | 31.93 | 31.83 | 31.94 | 31 to 33 |
| cal_residue_max_v | 0.699 | 0.703 | 0.677 | at most 0.8 |
| thr1, thr2, thr3 (mV) | -504.6, -305.7, -102.0 | -497.8, -295.6, -88.1 | -499.7, -299.3, -99.5 | -500, -300, -100 nominal |
| thr4, thr5, thr6 (mV) | 102.0, 305.7, 504.6 | 88.1, 295.6, 497.8 | 99.5, 299.3, 499.7 | 100, 300, 500 nominal |

The thresholds are symmetric about zero, as in s1_cm. At tt they sit 2 to 6 mV outside nominal. The worst
is the inner pair at ss_cold, 11.9 mV inwards, which leaves 88 mV of room to the edge of its 100 mV
redundancy. That lies between the inward shifts that s1_cm gives for it at ss_cold, 0.2 mV at an input
common mode of 0.85 V and 15.2 mV at 0.95 V.

At the crossing ff, 125 C, 1.62 V the stage1 testbench deck gave a gain of 3.53, 14.1 ns of settling and a
step of 30.2 LSB, and the loops deck gave 103.8 deg, 99.6 deg and 33.3 dB (ngspice on the kit's ff models,
schematic, before these changes).

VDDA current of the stage-1 blocks at tt, averaged over two conversions of the stage1 deck with the blocks
on their own supply sources, before these changes: 225 uA for the amplifier, 9 uA for the switch cell and
8 uA for the two bootstraps, 0.24 mA in all. The reference loop adds 0.4 IB, about 4 uA at tt.

## Sampling network

The sampler testbench runs the sampling network on its own with the real clock generator, bias and
ladder: both bootstraps, both arrays, the summing-node switches and the six comparators on the input pins.
The amplifier is there only to supply vsum, with its inputs on vsum. CF's bottom plates stay on VCM and the
decisions are held at D1 = 0, so in the hold each summing node sees only linear capacitors to fixed levels,
and v(sp) - v(sn) at the end of the hold reads the sampled charge. The deck scales it by -164/128 (plus the
wire) to the input it represents and writes samples.txt. The post script (benches/post/sampler.py) takes
the FFT without a window and prints sfdr_db and the fundamental's amplitude. It fails if the largest tone
is not at the signal bin or if the amplitude is more than 10% from the applied one.

The record is 15 cycles in 32 samples (4.69 MHz, -1 dBFS). The run needs reltol = 1e-4, because at the
default tolerance the held samples scatter by a few hundred microvolts, which put bins of -73 dB all over
the ff_hot spectrum. It then takes about 11 minutes a corner on a loaded machine.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| sfdr_db | 80.3 | 85.5 | 82.1 | at least 66 (stretch) |
| sample_amplitude_v | 0.7105 | 0.7136 | 0.7071 | 0.713 applied |

The largest spur is the third harmonic at every corner, and the fifth is 10 to 13 dB under it (sampler
deck, `signoff sim signoff/brolift.toml sampler --corner C` followed by the post script, schematic). A 64-sample
record at 4.84 MHz with the default tolerance gave 81.0 dB at tt.

## Noise

The noise testbench estimates the input-referred noise from .noise, since ngspice has no periodic noise
analysis. Each amplifier sits in its amplification network under static clocks, stage 1 loaded by the
stage-2 sampling network and stage 2 (brolift_mdac15_array and brolift_ota_miller) by the 125 fF of stage 3.
Its output noise from 100 kHz to 10 GHz is referred to the input by G1 = 3.73 (and by 2 for stage 2).
The sampling terms are 2 kT Ctot / CS^2 for stage 1, with Ctot = 164 Cu, the wire and the amplifier's input
capacitance, and 2 kT / 250 fF over G1 for stage 2. The summing nodes and CMFB control nodes, which hold
their levels by charge, are tied to their settled levels by large resistors for the operating point.

| Term (uV rms) | tt | ss_cold | ff_hot |
|---|---|---|---|
| noise_sampling_uv | 105.5 | 93.0 | 121.5 |
| noise_amp1_uv | 95.7 | 81.9 | 121.7 |
| noise_stage2_uv | 101.0 | 86.1 | 124.8 |
| input_uv | 174.6 | 150.9 | 212.5 |

The limit is 200 uV at tt, which holds with 25 uV to spare (`signoff sim signoff/brolift.toml noise
--corner C` on the present cells, schematic). The three terms are nearly equal, so no single one
dominates the budget. In the amplify phase the reference loop's amplifier has its input on VCM and its
output vref is cut off from the load gates, so it adds no noise there. Its output settles near 1.36 V at
tt, about 10 mV from the control level that the operating-point search finds (operating point of a copy
of the noise deck at tt, schematic).

## Operating point

The amplifier in its p2 network with D1 = 0 and the outputs near VCM, from the operating point of the loops
testbench with its DC servos. One side is shown. Vgs and Vds of the PMOS devices are magnitudes. Both
points were taken while the replica diode still set the CMFB reference, so the output common mode sits
where that reference put it. The loops testbench now servos the control to an output common mode of VCM,
as the reference loop does, and these tables have not been retaken.

At ss, -40 C, 1.62 V (the ss_cold corner), output common mode 0.84 V:

| Device | Vgs (V) | Vds (V) | Vdsat (V) | Vds - Vdsat (V) | Id (uA) | gm (mS) |
|---|---|---|---|---|---|---|
| XM1 input | 0.666 | 0.185 | 0.047 | 0.138 | 54.6 | 1.51 |
| XM3 NMOS cascode | 0.682 | 0.654 | 0.051 | 0.603 | 54.6 | 1.48 |
| XM5 PMOS cascode | 0.614 | 0.594 | 0.058 | 0.536 | 54.6 | 0.91 |
| XM7 load | 0.619 | 0.184 | 0.076 | 0.108 | 54.6 | 0.89 |

At ff, 125 C, 1.62 V, output common mode 0.97 V:

| Device | Vgs (V) | Vds (V) | Vdsat (V) | Vds - Vdsat (V) | Id (uA) | gm (mS) |
|---|---|---|---|---|---|---|
| XM1 input | 0.513 | 0.312 | 0.106 | 0.206 | 186.2 | 2.85 |
| XM3 NMOS cascode | 0.535 | 0.652 | 0.125 | 0.527 | 186.2 | 2.81 |
| XM5 PMOS cascode | 0.284 | 0.299 | 0.206 | 0.093 | 186.2 | 1.54 |
| XM7 load | 0.217 | 0.346 | 0.205 | 0.141 | 186.2 | 1.51 |

Both points come from the loops testbench deck with the kit's ss and ff models at those temperatures and
1.62 V (ngspice, operating point, schematic). At ff, 125 C, 1.62 V the PMOS cascode keeps 0.1 V of margin
at the common mode, so it leaves saturation once its output rises 0.1 V above that, the top 0.2 V of the
full-scale swing. The compression at
full scale is part of the cubic term that calibration removes (the residue gain at that crossing is in
the results above). The branch current rises 3.4 times from the cold to the hot point because IB is gm-constant. It
was kept, since the stack closes at both ends with this sizing.

## Power-down and preset

PD turns the pump off and opens the legs, ties the summing nodes to vsum and vsum to VSSA, puts the load
gates and the PMOS biases at VDDA and the NMOS cascode gate at VSSA, and parks every plate on a reference.
The low-Vt PMOS devices still conduct at ff and 125 C with their gates at VDDA, so regular-Vt headers cut
the supply of the loads (XMhd) and of the two replica diodes (XMhdr) in PD. The replicas need a header of
their own. Their gates and drains are pulled to VDDA in PD, so on a shared header they fed the loads through
their channels at zero Vsg. Every regular-Vt PMOS that holds off VDDA in PD has L = 0.25 um, whose off current
at 125 C is about 0.04 nA/um against 224 nA/um at 0.15 um, for a third less on current. This covers both
headers, the bootstrap's XMtop (which holds the charged top plate off the switch gates) and its inverter
PMOS. All control logic uses L = 0.25 um as well.
PRESET holds the outputs at VCM, the summing nodes at vsum and vctl at its reference, so the first p2 after
PRESET starts settled. IB alone charges the summing nodes, which takes about 0.3 us at ss_cold.

VDDA current in PD of each stage-1 block, with the clocks low and PRESET high (a 2 us transient of the
power-down scratch deck built from the loops testbench, averaged over its last 0.5 us, schematic):

| Block | ff, 1.98 V, 125 C | tt, 1.8 V, 125 C | ss, 1.62 V, 125 C | tt, 1.8 V, 27 C | ss, 1.62 V, -40 C |
|---|---|---|---|---|---|
| brolift_s1_ota | 10.3 nA | 3.5 nA | 1.7 nA | 0.06 nA | 0.04 nA |
| brolift_s1_switch | 9.3 nA | 6.3 nA | 5.2 nA | 0.37 nA | 0.29 nA |
| brolift_bootstrap, both | 0.87 nA | 0.41 nA | 0.30 nA | 0.02 nA | 0.02 nA |

At ff and 125 C the amplifier drew 3.4 uA and the bootstraps 1.9 uA before the replicas got their own header
and the long devices went in.
