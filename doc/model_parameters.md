# Pipeline model parameters

The pipeline model takes its stage-1 capacitors, amplifier curve, thresholds and noise, the
back-end residue curves and the sampling-network harmonics from block simulations of the
transistor cells. benches/model/blocks.py runs them inside a signoff command bench, once for each
corner and mismatch sample, and writes one parameter file (`name value` a line) for the model. It
also prints each figure as `name = number`. Each deck includes the run's model header and cell
netlist, in which brolift_mdac1 is its capacitance extraction, and runs in plain `ngspice -b` on one
thread. The script fails when a deck exits with an error, when ngspice reports an error or a failed
measure, or when a figure is missing, unreadable or still holds the deck's unfound marker.

## Decks

| Deck | Circuit | Gives |
|---|---|---|
| amplifier | extracted stage-1 MDAC in its amplify phase with D1 = 0, its decode, bias and the stage-2 sampling network | every capacitor group, s1_c_*_x, s1_noise_uv |
| conversion | the whole stage 1 (extracted MDAC, bootstraps, comparators, decode), clock generator, bias, ladder and the real stage 2 (250 fF, loaded by 125 fF) as its load; ten calibration conversions, then two of the input | s1_a0, s1_k3, s1_vos, s1_input_gain, s1_skew_ps |
| thresholds | the six brolift_s1_comparator on the ladder and clock generator | s1_thr_1 to s1_thr_6 |
| back_end | brolift_stage15 at 250, 125 and 60 fF, each from its own 25 ohm source and loaded by what the next stage samples | sK_gain, sK_k3, sK_vos |
| back_end_noise | each Miller stage at 250, 125 and 60 fF in its amplify network | sK_noise_uv |
| sampler | both bootstraps, both arrays, the switch cell, the decode, the amplifier as the source of vsum, the six comparators on the pins | samp_hd2, samp_hd3 |
| transistor_gain | the whole stage 1 with bootstraps and sub-ADC and the real stage 2, +50 and -50 mV in turn for eight clocks | transistor_gain and transistor_gain_after_preset (only with `--transistor-gain`) |

The extracted MDAC is the first instance of the amplifier, conversion and transistor-gain decks,
so a mismatch sample draws the same capacitors in all three. Each of those decks prints the drawn
value of six MIM units spread over the array, and the script fails if they differ.

## Measurements

- Capacitor groups. The drivers are disabled and every plate and output sits on its own probe
  source at its amplify-phase level. With the p summing node on 1 V and the n one on j V in one AC
  analysis at 1 MHz, the imaginary part of each p-plate probe's current and the real part of each
  n-plate probe's current give the group's capacitance, and the current of each summing node's own
  probe gives its whole capacitance. CF is read the other way round in a second analysis, from
  the current into the held summing nodes while the outputs are driven, because the output probes
  also carry the amplifier's transconductance current. s1_c_*_x is the whole summing-node
  capacitance less the fourteen groups, so it holds the amplifier input, the switches and the
  wiring with the amplifier biased as in the amplify phase.
- Stage-1 amplifier and input path. The conversion deck runs three mid-scale calibration
  conversions while the CMFB reference loop settles, then levels 1, 64 and 127 with D1 = -3, 0 and
  +3, level 1 also with the step added and level 127 with it subtracted, and levels 56 and 72 with
  D1 = 0, whose residues of +-0.37 V lie at the edge of the range that conversions use. Then, with
  calibration off, it converts +75 and -75 mV through the bootstraps, 25 ohm a side, the comparators
  deciding, and reads the decision that the array applied from the p-side plates b1 to b6. For each
  conversion the measured capacitors give the summing-node difference as a + g·c + b·vout, with c the
  input's part (zero in calibration) and g the input-path gain, and a Gauss-Newton fit finds 1/a0,
  k3, vos and g (s1_input_gain) such that a + g·c + b·v = -(v/a0 + k3·v³) with v = vout - vos for all
  nine residues. The model is expected to add vos to the residue that it solves from the charge
  equation. The script also prints each stepped pair's residue difference, the step in 10-bit LSB
  that it implies against the span gain of the plain conversions at levels 1 and 127, and the gain
  that the fitted model gives for inputs of +50 and -50 mV.
- Transistor gain. With `--transistor-gain` a separate deck converts +50 and -50 mV in turn from the
  second clock after PRESET to the ninth, with D1 = 0 from the comparators, and transistor_gain is
  the residue difference of the eighth and ninth over 0.1 V. By then the reference loop of the
  stage-1 CMFB has settled; the second and third clocks, which the stage1 testbench reads, give
  transistor_gain_after_preset, 0.8% higher at ss_cold (failure note on the model against the
  transistors).
- Thresholds. Each comparator's differential input moves against its last decision by a step
  that halves every clock, 24 mV first, over seven decisions, which places it within 0.4 mV. A
  search that ends more than 47 mV from nominal, against its reach, fails the run.
- Skew. s1_skew_ps is the time from p1e falling to cka rising, both at mid-supply, in the
  conversion deck, where cka drives the six comparators.
- Back end. Each stage converts 0, 0.75, -0.55, 0.55 and -0.75 V, with D read from its own
  comparators, and res = g·(u + k3·u³) + vos with u = Vin - D·Vref/2 is fitted by least squares.
  The levels alternate in sign as residues do, because a Miller stage keeps about 0.2% of its last
  residue (below). Stages 5 to 7 have the 60 fF of stage 4 and take its figures, so under
  mismatch they share one draw. sK_cs is the sampling capacitance a side that the cell draws.
- Noise. s1_noise_uv and sK_noise_uv are .noise estimates: the output noise of each amplifier in
  its amplify network from 100 kHz to 10 GHz, referred to its differential residue. The summing
  nodes hang on 100 Mohm and a servo sets each CMFB node, both acting far below 100 kHz.
- Sampling network. The input is a 4.9 MHz sine at -1 dBFS whose phase ramps in each hold, so that
  eight samples fall on eight phases spread over a cycle, in opposite pairs as at the test
  frequency. A least-squares fit of the first three harmonics to the held summing-node
  difference gives samp_hd2 and samp_hd3 as the coefficients that make the same harmonics from a
  sine, each with the sign of its in-phase part.

## Figures

The figures come from `make model-params` at commit 4291d58, which runs `signoff sim
signoff/brolift.toml model_params --corner C` at tt, ss_cold and ff_hot, with the extracted stage-1
MDAC and every other block on the schematic, and writes model/params. The fit scatter and the steps
are from the runs' command logs.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| s1_c_p_b1, s1_c_n_b1 (fF) | 134.02, 134.30 | 162.12, 162.57 | 109.80, 109.99 |
| s1_c_p_b7, s1_c_n_b7 (fF) | 133.72, 134.00 | 161.82, 162.26 | 109.50, 109.68 |
| s1_c_p_c8, s1_c_p_c0 (fF) | 67.137, 8.460 | 81.189, 10.216 | 55.028, 6.946 |
| s1_c_p_st, s1_c_n_st (fF) | 33.689, 33.768 | 40.714, 40.833 | 27.637, 27.691 |
| s1_c_p_cf, s1_c_n_cf (fF) | 268.85, 268.30 | 325.45, 323.78 | 220.39, 220.46 |
| s1_c_p_x, s1_c_n_x (fF) | 143.8, 142.4 | 144.2, 144.3 | 144.1, 141.8 |
| s1_a0 (V/V) | 78.67 | 65.91 | 76.27 |
| s1_k3 (1/V²) | 0.00175 | 0.00250 | 0.00284 |
| s1_vos (mV) | -0.641 | -0.773 | -1.035 |
| s1_input_gain | 0.9960 | 0.9992 | 0.9972 |
| stage-1 fit scatter (uV rms) | 258 | 667 | 210 |
| step at level 1, level 127 (LSB) | 31.93, 31.97 | 32.26, 31.61 | 31.90, 31.88 |
| gain of the model, ±50 mV | 3.7154 | 3.6872 | 3.6999 |
| s1_thr_1, _2, _3 (mV) | -506.4, -307.1, -102.6 | -500.4, -298.9, -90.6 | -500.4, -299.6, -99.6 |
| s1_thr_4, _5, _6 (mV) | 102.6, 307.1, 506.4 | 90.6, 298.9, 499.6 | 99.6, 299.6, 500.4 |
| s1_skew_ps | 73.4 | 106.1 | 53.9 |
| s1_noise_uv | 309 | 266 | 146 |
| s2, s3, s4 gain | 2.0003, 2.0006, 1.9977 | 1.9966, 1.9960, 1.9941 | 2.0018, 2.0020, 1.9966 |
| s2, s3, s4 k3 (1/V²) | -0.0036, -0.0045, 0.0010 | 0.0096, 0.0122, 0.0175 | -0.0135, -0.0126, -0.0057 |
| s2, s3, s4 vos (mV) | 0.209, 0.244, 0.345 | 0.238, 0.285, 0.338 | 0.175, 0.256, 0.334 |
| s2, s3, s4 fit scatter (uV rms) | 113, 135, 195 | 147, 175, 203 | 93, 128, 190 |
| s2, s3, s4 noise (uV) | 658, 836, 1032 | 555, 685, 820 | 829, 1079, 1363 |
| samp_hd2 (1/V) | 2.16e-05 | -2.91e-04 | 3.75e-06 |
| samp_hd3 (1/V²) | 8.04e-04 | -1.35e-03 | 1.62e-04 |

## Cost

CPU seconds of each deck in the same runs, two decks at a time (the default `--jobs 2`), on a machine
shared with other simulations, which can raise a figure by half:

| Deck | tt | ss_cold | ff_hot |
|---|---|---|---|
| conversion | 89 | 88 | 79 |
| sampler | 87 | 71 | 67 |
| amplifier | 4 | 5 | 2 |
| back_end | 15 | 16 | 15 |
| thresholds | 7 | 8 | 6 |
| back_end_noise | 2 | 1 | 2 |
| all decks | 204 | 189 | 171 |

The runs do not meet the 90 CPU-seconds that a run may take in CI. The sampling network needs
reltol = 1e-4, because at the default tolerance the held charge scatters by a few hundred
microvolts, and at that tolerance its 10 clocks cost 65 to 200 s. A run at the default tolerance
took 110 s and moved samp_hd3 by 40%. The conversion deck runs sixteen clocks: four of PRESET, three
of settling and nine conversions that are fitted. Alone on the machine it took 113 s, against 37 s
for the deck before, with eight calibration conversions and no bootstraps or comparators, measured
one after the other. Without the sampling network a run of the block simulations took 139 to 188 s
in the model testbench's 27 runs of run P (`.ci/run` on commit b819b2b).

## Open points

- Memory. A Miller stage keeps part of its last residue: -0.55 V into stage 3 after +0.75 V gave
  a residue 0.31 mV above 2u, and after -0.75 V 2.32 mV below it, 2.74 mV in stage 4 (tt,
  schematic, a copy of the back_end deck with eight levels). The model has no term for it.
- Stage 1 leaves 0.21 to 0.26 mV rms between its nine residues and the fitted model at tt and
  ff_hot. The cubic does not follow the amplifier over the whole range: fitted to the calibration
  levels alone it put the gain about zero 0.4% above the reference path's own at tt. The spread
  also moves with the order of the conversions, by up to 1 mV for the same conversion, and the
  first conversions after PRESET read up to 1.8 mV off while the CMFB reference loop settles.
- At ss_cold the raised step at level 1 is 32.26 LSB and the lowered step at level 127 is 31.61
  LSB, 2% apart, against 0.2% at tt. The charge equation has one step weight, and the fit leaves
  0.67 mV rms over its nine residues there. The cause has not been traced.
- The input-path gain is measured with DC inputs. The sampler deck's fundamental at 4.9 MHz,
  scaled by the nominal capacitor ratio, came out 0.701, 0.710 and 0.705 V at tt, ss_cold and ff_hot
  against 0.713 V applied; that scale ignores the measured capacitors, so these figures were not
  compared with s1_input_gain, and the model has no gain term that depends on frequency.
- Eight sampling phases fold the fifth harmonic onto the third, which the sampler testbench puts
  10 to 13 dB under the third.
- Stages 5 to 7 share the figures of stage 4, so mismatch does not draw them apart.
- With mismatch the back end departs from the cubic. In `--samples 2` at tt the 250 fF stage left
  5.1 and 3.8 mV rms and the 60 fF stage 5.7 mV in sample 1, with single residues up to 22 mV
  off, while the nominal runs stay within 0.23 mV. The stage-1 capacitors, thresholds and noise
  moved with the sample as expected (table below), and the stage-1 fit left 55 and 259 uV.

| Figure, tt | nominal | sample 1 | sample 2 |
|---|---|---|---|
| s1_c_p_b1, s1_c_p_b2 (fF) | 134.173, 134.158 | 134.098, 134.267 | 134.111, 134.159 |
| s1_c_p_cf, s1_c_n_cf (fF) | 268.24, 268.80 | 268.14, 268.66 | 268.10, 268.60 |
| s1_a0, s1_vos (mV) | 93.92, -0.76 | 88.85, -12.08 | 92.80, -19.61 |
| s1_thr_3, s1_thr_4 (mV) | -102.6, 102.6 | -95.1, 99.6 | -108.6, 111.6 |
| s2_gain, s4_gain | 2.0003, 1.9977 | 1.9576, 1.9485 | 1.9794, 1.9960 |
| samp_hd2 (1/V), samp_hd3 (1/V²) | -1.51e-05, -2.46e-04 | -2.26e-05, -2.05e-04 | -1.71e-05, -2.67e-04 |

These come from `signoff sim CONFIG model_blocks --corner tt --samples 2` with the same CONFIG.
