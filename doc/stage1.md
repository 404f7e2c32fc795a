# Stage 1

Stage 1 is a 2.5-bit non-flip-around MDAC with bottom-plate sampling. Each side samples the input through
one bootstrapped switch onto 128 unit capacitors, and a telescopic amplifier of deliberately low gain
(35 to 40 dB) drives the residue G1·(Vin - D1·Vref/4) into stage 2 with G1 of 3.68 to 3.74. The same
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

A regular-Vt tail sets the pair current, 40 to 50 IB in all. The pair's gates are the summing nodes, which
sample vsum in p1 and hold their common mode by charge in p2. The plates that sampled the input move in p2 to
references centred on 0.9 V, so an input common mode of 0.85 or 0.95 V moves the summing nodes about 37 mV
up or down, and the tail keeps the pair's gm through that. vsum is the gate of a regular-Vt diode that takes
IB, while the pair is low-Vt, so the summing nodes sit one threshold step above the pair's Vgs and that step
is the tail's headroom: 45 to 140 mV over the corners and the input common mode, least at ss_cold with
0.95 V, where the tail is near the edge of saturation. The diode is a resistor-biased cascode stack (IB
through 21 kohm), which holds its drain near the pair's drains, because the 0.15 um devices change their
current by more than two times between 0.3 and 1 V of Vds. Each summing-node switch is four 4 um low-Vt
fingers, netlisted as the fingers that the layout draws. vsum reaches 0.78 V at ss_cold, where the
switches have about 0.2 V of overdrive and 0.61 kohm, whose value moves with the top plate. At that
resistance the top plates stay within about 10 mV of vsum while the bottom plates track a 4.9 MHz input,
so the sampled charge stays linear (failure note on the summing-node switches at ss_cold). Their channel
charge kicks vsum, the gate of the tail, when they open, which slows the residue's settling and limits
their width.

| Device | Type | W/L (um) | Role |
|---|---|---|---|
| XM1, XM2 | nfet_01v8_lvt | 60/0.15 | input pair, about 20 IB a side |
| XMt1 to XMt8 | nfet_01v8 | 17.5/0.15 each, 140 in all | tail, gate at vsum |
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
| XMet1, XMet2 | nfet_01v8 | 1.8/0.15 each, stacked | its tail, IB/4 from vsum |
| XCref | MIM | 1 pF | holds the CMFB reference vref |
| XMhd1 to XMhd10 | pfet_01v8 | 30/0.25 each, 300 in all | regular-Vt header of the PMOS loads, off in PD |
| XMhdr1, XMhdr2 | pfet_01v8 | 30/0.25 each, 60 in all | regular-Vt header of the replicas, off in PD |

vctl is tied to the reference vref in p1 and during PRESET, while the outputs sit at VCM, so every p2 starts
from the same CMFB state. In p2 Cc and Cs sense the output common mode onto vctl. This CMFB only copies the
common-mode error onto the load gates, scaled by its capacitor share, so the output common mode is right
only when vref is the load bias that the pair current asks for. A replica cannot give that bias. The PMOS
replica is a plain diode, because a low-Vt PMOS at 125 C has only about 0.23 V of Vsg, too little to stack
a cascode under its gate, and its Vsd is then its Vsg (0.62 V at ss_cold, 0.22 V at ff_hot) while the loads
run at 0.1 to 0.35 V.

A slow loop therefore sets vref. The 400 kohm resistor across the outputs is split in two, and its middle
cmx is the output common mode. XChs tracks cmx through the CMFB sharing phase and holds its value at the
end of p2, where stage 2 samples. In the next charge phase an amplifier integrates that held value against
VCM onto the 1 pF of XCref and the load gates, which are joined then. In the sharing phase the amplifier's
input sits on VCM, so no current flows. The live common mode is not used, because during sampling the
outputs fight the reset switches and sit some 25 mV away from VCM, and its average over the amplify phase
missed the end value by up to 16 mV. The loop stops when the common mode at the end of the amplify phase
is VCM, whatever the corner and the input common mode. PRESET ties vref to the replica diode, which runs
at about twice the loads' current density so that it starts near the bias that the tail asks for. The
loop still starts 140 to 186 mV low at ss_cold and 31 to 96 mV high at ff_hot, and from the fifth
conversion the error stays within 22.5 mV at ss_cold and 0.85 V and within 17.5 mV elsewhere (s1_cm,
extracted). The logic marks words valid from the tenth rising edge after PRESET falls, whose word is that
fifth conversion. The amplifier draws IB/4 through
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
offset. Figures from the s1_cm testbench in run L (`.ci/run`, see the README), stage 1 extracted.

| Figure | tt 0.85 | tt 0.95 | ss_cold 0.85 | ss_cold 0.95 | ff_hot 0.85 | ff_hot 0.95 | Limit |
|---|---|---|---|---|---|---|---|
| ocm_error_mv | 14.5 | 8.9 | 22.5 | 16.9 | 16.0 | 17.5 | at most 20 |
| ocm_first_mv | -104.3 | -47.6 | -181.6 | -132.8 | 40.1 | 107.3 | |
| s1_margin_mv | 99.9 | 92.5 | 97.7 | 77.2 | 97.5 | 98.3 | at least 30 |
| s2_margin_mv | 175.9 | 175.9 | 163.9 | 163.9 | 199.9 | 199.9 | at least 30 |
| thr3, thr2, thr1 (mV) | -99.9, -299.9, -499.9 | -103.9, -307.5, -504.8 | -99.5, -299.5, -497.7 | -84.5, -277.2, -493.3 | -99.3, -297.9, -497.5 | -99.6, -299.6, -501.7 | -100, -300, -500 nominal |
| stage-2 high threshold (mV) | 224.1 | 224.1 | 236.1 | 236.1 | 199.9 | 199.9 | 200 nominal |

The stage-1 thresholds are symmetric about zero to the last digit, because the deck and the comparators
are. At ss_cold the three inner pairs move inwards by up to 23 mV at vincm = 0.95 V, which we have not
traced yet. The output common mode starts up to 182 mV off at the first conversion after PRESET (ss_cold,
0.85 V) and misses its 20 mV from the fifth conversion only there, by 2.5 mV. Each corner takes 5 to 11
minutes of CPU for the two input common modes.

The whole converter was also run on its DC staircase at ss_cold with the input common mode at 0.85 V
(`make staircase-cm`, that is `signoff sim signoff/brolift.toml adc_dc_cm --corner ss_cold`, schematic,
17 CPU-minutes). Its post script failed, because the pairs sit at the thresholds measured at 0.9 V and the
inner ones move by about 10 mV at 0.85 V (-99.8 and -299.8 mV in s1_cm against -88.7 and -295.2 mV), so
four pairs did not bracket a change of D1. Read from its code log with the same endpoint fit, every level
lies within 1.02 LSB of the line, and the words at -1.0 and +1.0 FS are 3 and 4093 without OVR, while
-1.05 and +1.05 FS clip with OVR. A record with pairs at the 0.85 V thresholds has not been run.

### Residue, calibration and loops

The loops testbench in run L (schematic) gives pm_dm_stage1 = 101.8 deg, pm_cm_stage1 = 95.5 deg and
a0_stage1 = 38.9 dB at tt, 111.7 deg, 101.4 deg and 39.7 dB at ss_cold, and 100.8 deg, 94.4 deg and
35.1 dB at ff_hot.

The stage1 testbench is written by scripts/stage1_deck.py from its conversion schedule. Its thresholds
come from the same halving search as in s1_cm, at an input common mode of 0.9 V, and it prints thr1 to
thr6 in mV. It takes the input common mode as vincm, 0.9 V unless a row sets it. The figures below are
from run L, stage 1 extracted. The second settling row holds 0.85 and 0.95 V.

| Figure | tt | ss_cold | ff_hot | Limit or target |
|---|---|---|---|---|
| gain (V/V) | 3.718 | 3.717 | 3.699 | 3.2 to 3.9 |
| settle_ns | 25.3 | 34.4 | 18.1 | at most 42 |
| settle_ns at 0.85 and 0.95 V | 25.9, 24.0 | 34.3, 33.6 | 19.2, 17.5 | at most 42 |
| cal_step_lsb | 31.99 | 31.58 | 31.87 | 31 to 33 |
| cal_residue_max_v | 0.698 | 0.690 | 0.692 | at most 0.8 |
| thr1, thr2, thr3 (mV) | -504.2, -305.7, -102.0 | -497.8, -295.6, -87.9 | -499.3, -299.3, -99.5 | -500, -300, -100 nominal |

At ss, 1.62 V, 125 C the settling is 30.1 ns at 0.85 V and 32.3 ns at 0.95 V, with gains of 3.678 and
3.729.

The thresholds are symmetric about zero, as in s1_cm. At tt they sit 2 to 5 mV outside nominal. The worst
is the inner pair at ss_cold, 12.1 mV inwards, which leaves 88 mV of room to the edge of its 100 mV
redundancy.

At the crossing ff, 125 C, 1.62 V the stage1 testbench gave a gain of 3.627, 18.4 ns of settling and a
step of 30.91 LSB (doc/crossings.md).

With the tail the amplifier draws about 0.48 mA at tt: 411 uA in the tail, 28 uA in each replica branch,
IB in XMbias and IB/4 in the reference loop (device currents of the stage-1 deck, schematic). The
converter's analog power at tt is 2.41 mW (run L).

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
| sfdr_db | 72.94 | 82.67 | 77.37 | at least 66 (sampling_network_sfdr, and the stretch row) |
| sample_amplitude_v | 0.7047 | 0.7100 | 0.7009 | 0.713 applied |

These are from the sampler testbench in run L. The summing-node switches are netlisted as the fingers
that the layout draws, because the kit bins a finger apart from one wide device. The rest of the
schematic netlists its wide devices as one finger, so the other switches of the testbench are not as
drawn (see signoff/pending). The testbench reads less sampling distortion than the whole converter
shows, by an amount not traced (failure note on the summing-node switches at ss_cold).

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
| noise_amp1_uv | 100.5 | 81.9 | 121.7 |
| noise_stage2_uv | 101.0 | 86.1 | 124.8 |
| input_uv | 177.3 | 150.9 | 212.5 |

The limit is 200 uV at tt, which holds with 23 uV to spare (the noise testbench in run L, schematic). The
ss_cold and ff_hot columns are from `signoff sim signoff/brolift.toml noise --corner C` on the tail-less
amplifier and were not run again. The three terms are nearly equal, so no single one
dominates the budget. In the amplify phase the reference loop's amplifier has its input on VCM and its
output vref is cut off from the load gates, so it adds no noise there. Its output settles near 1.36 V at
tt, about 10 mV from the control level that the operating-point search finds (operating point of a copy
of the noise deck at tt, schematic).

## Operating point

The amplifier in its p2 network with D1 = 0 and the outputs at VCM, from the operating point of the loops
testbench with its DC servos (a copy of its deck that prints the device parameters, ngspice operating
point, schematic, at 1.62 V). One side is shown. Vgs and Vds of the PMOS devices are magnitudes, and the
tail row is one of its eight units, with the whole tail's current.

At ss, -40 C, 1.62 V (the ss_cold corner), output common mode 0.898 V:

| Device | Vgs (V) | Vds (V) | Vdsat (V) | Vds - Vdsat (V) | Id (uA) | gm (mS) |
|---|---|---|---|---|---|---|
| XMt1 tail unit | 0.781 | 0.064 | 0.055 | 0.009 | 311 | 6.09 |
| XM1 input | 0.716 | 0.144 | 0.059 | 0.085 | 155.7 | 3.94 |
| XM3 NMOS cascode | 0.723 | 0.689 | 0.065 | 0.624 | 155.7 | 3.73 |
| XM5 PMOS cascode | 0.689 | 0.527 | 0.093 | 0.434 | 155.7 | 2.11 |
| XM7 load | 0.692 | 0.187 | 0.118 | 0.069 | 155.7 | 1.93 |

At ff, 125 C, 1.62 V, output common mode 0.902 V:

| Device | Vgs (V) | Vds (V) | Vdsat (V) | Vds - Vdsat (V) | Id (uA) | gm (mS) |
|---|---|---|---|---|---|---|
| XMt1 tail unit | 0.660 | 0.101 | 0.095 | 0.006 | 566 | 7.21 |
| XM1 input | 0.557 | 0.252 | 0.121 | 0.132 | 282.8 | 4.15 |
| XM3 NMOS cascode | 0.578 | 0.546 | 0.141 | 0.405 | 282.8 | 3.99 |
| XM5 PMOS cascode | 0.357 | 0.273 | 0.251 | 0.022 | 282.8 | 1.95 |
| XM7 load | 0.262 | 0.431 | 0.239 | 0.192 | 282.8 | 2.00 |

The tail sits at the edge of saturation at both points, as intended, and its headroom grows with the
input common mode at 0.85 V and shrinks at 0.95 V. At ff, 125 C, 1.62 V the PMOS cascode keeps only 22 mV
of margin at the common mode, so the top of the swing compresses there, which is part of the cubic term
that calibration removes (the calibration step at that crossing is on the pending list).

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
PRESET starts settled. IB alone charges the summing nodes, which takes about 0.6 us at ss_cold, about
0.2 us before PRESET ends (a run of the design review of the tail).

The whole stage-1 testbench at ff, 1.98 V, 125 C draws 1.834 uA in PD (a run of the design review of
the tail). VDDA current in PD of each stage-1 block before the tail was added, with the clocks low and PRESET high (a 2 us transient of the
power-down scratch deck built from the loops testbench, averaged over its last 0.5 us, schematic):

| Block | ff, 1.98 V, 125 C | tt, 1.8 V, 125 C | ss, 1.62 V, 125 C | tt, 1.8 V, 27 C | ss, 1.62 V, -40 C |
|---|---|---|---|---|---|
| brolift_s1_ota | 10.3 nA | 3.5 nA | 1.7 nA | 0.06 nA | 0.04 nA |
| brolift_s1_switch | 9.3 nA | 6.3 nA | 5.2 nA | 0.37 nA | 0.29 nA |
| brolift_bootstrap, both | 0.87 nA | 0.41 nA | 0.30 nA | 0.02 nA | 0.02 nA |

At ff and 125 C the amplifier drew 3.4 uA and the bootstraps 1.9 uA before the replicas got their own header
and the long devices went in.
