# Pipeline model

The pipeline model is a real-number SystemVerilog description of the converter, written in the terms
of its equations, that drives the stage decisions d1 to df into brolift_logic with the circuit's
timing. The calibration engine runs on it unchanged: the model takes cal, cal_level, cal_step,
cal_down and cal_d1 from the logic, as stage 1 does. Every figure of the model comes from a parameter
file read at run time, in the form that the block simulations write for each corner and mismatch
sample.

| File | Contents |
|---|---|
| model/brolift_pipeline.sv | module brolift_pipeline: parameter file, sampling network, stage 1, sub-ADC, stages 2 to 7, flash, noise |
| model/brolift_model_tb.sv | module brolift_model_tb: calibration, sine or ramp record, gain mode |
| scripts/model_run.py | compiles and runs the bench with Icarus and computes the figures |
| tests/cases/model_params_tt.txt | typical parameters written by hand |
| model/params/tt.txt, ss_cold.txt, ff_hot.txt | parameters from the block simulations at each corner, sampling network included (`make model-params`, doc/model_parameters.md) |

## Equations

The model works on one sample at each PHI1 falling edge, in volts, differential, relative to VCM.

**Sampling network.** The array samples vs = s1_input_gain (x + samp_hd2 x^2 + samp_hd3 x^3) of the
input x. s1_input_gain is the gain of the input path through the bootstraps against the charge
equation's, which the plates sampled on the references follow. The comparators sample their own
capacitors and see x itself.

**Stage 1.** Each side keeps the charge on its summing node from the sampling phase (summing node at
vsum, CF's output plate at VCM) to the amplifying phase (summing node at vx, CF's output plate at the
side's output):

Ctot (vx - vsum) = sum over the groups of C (V2 - V1) + qn + CF (vout,side - VCM),

with Ctot the sum of every group of the side, b1 to b7, c8 to c0, the step group, CF and the rest x,
V1 and V2 a group's bottom-plate level in the two phases, and qn a sampled charge of rms
sqrt(k T Ctot). The outputs move by +-vout/2 about VCM, and the amplifier holds
vx,p - vx,n = -(vout/s1_a0 + s1_k3 vout^3). Newton's method solves that for vout in six steps from
the linear solution, and the residue is vout + s1_vos plus amplifier noise of rms s1_noise_uv.

The plate levels follow cells/brolift_s1_decode.spice group by group. A p-side plate marked high is on
VREFP, its n-side twin on VREFN.

| Group | Sampling, conversion | Sampling, calibration | Amplifying |
|---|---|---|---|
| b1, b2, b3 | input | level >= 16, 32, 48 | decision bit 0, 1, 2 |
| b4 | input | level bit 6 | decision bit 3 |
| b5, b6, b7 | input | level >= 80, 96, 112 | decision bit 4, 5 for b5, b6; high for b7 |
| c8, c4, c2, c1 | input | level bits 3, 2, 1, 0 | low |
| c0 | input | low | low |
| step | high | low with cal_step and cal_down, else high | low with cal_step and not cal_down, else high |

The decision on the array is cal_d1 in calibration and the comparators' d1 otherwise. Gain error and
compression thus come from s1_a0, s1_k3 and the capacitor ratio as in the reference paper's Section
II-B, and the calibration step from the step group against the array, with its mismatch.

**Sub-ADC.** Comparator k gives d1[k] = 1 when x + x' t_skew > s1_thr_k, with x' the input's slope at
the sampling instant and t_skew = s1_skew_ps.

**Stages 2 to 7.** Stage K decides {hi, lo} = {v > Vref/4, v > -Vref/4} on its input v, D = hi + lo - 1,
adds sampled noise of rms sqrt(2 k T / sK_cs) to v and gives sK_gain (u + sK_k3 u^3) + sK_vos plus
amplifier noise of rms sK_noise_uv, with u = v - D Vref/2. The flash compares the stage-7 residue
with 0 and +-Vref/2.

**Noise.** Every draw comes from the standard's $dist_normal on one integer seed, the file's seed, so
a run repeats exactly. The gain mode and the ideal fit run without noise.

**Timing.** Stage k latches its decision (k - 1) half periods of 50 ns after the PHI1 falling edge
that samples, the flash half a period after stage 7, and each decision settles 1 ns after its latch
edge, which is when brolift_logic expects it. In PD the model makes no new decisions and holds the
last ones.

## Parameter file

One `name value` line each, with `#` comments. The model stops with $fatal, and vvp with a non-zero
exit, on a missing file, a name it does not know, a name given twice, a line that is not one name and
one number, or a name left out.

| Name | Unit | Meaning |
|---|---|---|
| temp_c | C | temperature, for kT/C |
| vref | V | VREFP - VREFN |
| s1_c_p_b1 .. s1_c_p_b7, s1_c_n_b1 .. s1_c_n_b7 | fF | stage-1 blocks of 16 units |
| s1_c_p_c8, _c4, _c2, _c1, _c0, and the same for n | fF | the split block |
| s1_c_p_cf, s1_c_n_cf | fF | feedback capacitor |
| s1_c_p_st, s1_c_n_st | fF | step group |
| s1_c_p_x, s1_c_n_x | fF | rest of the summing-node capacitance |
| s1_a0, s1_k3, s1_vos | V/V, 1/V^2, V | amplifier inverse curve and residue offset |
| s1_input_gain | V/V | gain of the input path against the charge equation's |
| s1_thr_1 .. s1_thr_6 | V | decision thresholds with comparator offset, lowest first |
| s1_skew_ps | ps | comparator sampling instant less the array's |
| s1_noise_uv | uV | stage-1 amplifier noise at the residue, rms |
| sK_gain, sK_k3, sK_vos, sK_cs, sK_noise_uv, K = 2 to 7 | V/V, 1/V^2, V, fF, uV | later stages |
| samp_hd2, samp_hd3 | 1/V, 1/V^2 | sampling network |
| seed | | noise seed |

tests/cases/model_params_tt.txt is a typical file written by hand for development, for stage 1 as it
was before its tail was added. Its capacitors are the drawn units of 7.8 fF, and it puts 69.7 fF of other
capacitance on each summing node, which with s1_a0 = 83.2 (38.4 dB, loops testbench at tt then) gives
G1 = 3.756, the gain that the stage-1 transfer fit at tt gave then. s1_k3 gives that fit's eta3 of
0.00008. The fit of the present stage 1 at tt gives a gain of 3.718 and an eta3 of 0.00031
(stage1_transfer on the extracted stage-1 MDAC,
commit 20bbcbc); the file was not brought to it. The thresholds are the tt row of
benches/stage1_thresholds.csv (+-103, +-309 and +-507 mV, as the converter shows them) moved by draws of
about one comparator sigma (4.7 mV). The later stages lose gain to their open-loop gains of 66.0, 65.8
and 64.7 dB (loops testbench at tt) with a feedback factor of 0.44, and the harmonics give the sampler's
80.9 dB SFDR at tt. The stage-1 and stage-2 noise figures split the noise testbench's 174.6 uV at tt
between those two stages. The noise testbench does not cover stages 3 to 7, so their figures are an
estimate, which adds about 79 uV at the input. None of it comes from a block simulation of the model's own.

## Bench and runner

brolift_model_tb releases reset, waits for VALID, records a coherent sine at -1 dBFS with the start
coefficients, pulses cal_start, counts the clocks with cal_busy high, waits for VALID again and records
the same sine with the calibrated coefficients. It writes the words as the co-simulation's codes.txt
does (time of the falling edge, DOUT, VALID, OVR), so the adc_sine spectrum code reads them. It prints
cal_clocks, the coefficients at the end and the ideal coefficients, which the model fits as
u = c0 + eta1 r + eta3 r^3 (units of Vref, r the noise-free residue without offset, u the sampled
value vs less D1 Vref/4) over |u| <= 3/16 Vref at D1 = 0. u is taken after the input path because
s1_input_gain scales the whole converter: the calibration measures the residue against the
step, which the references make, and a correction that took the input-path gain out would step at
every change of D1.

`python3 scripts/model_run.py PARAMS` compiles the model, the bench and the logic into the folder
given by --out, or $SIGNOFF_DIR, or a scratch folder, runs vvp on the file and prints sndr_db and
sndr10_db (12-bit word and DOUT[11:2]) with sfdr_db, the same before calibration as sndr_start_db and
sndr10_start_db, cal_clocks, the coefficients and coeff_error_pct, the largest error of
eta1 r + eta3 r^3 over the residue range in percent of the ideal eta1 r there. It exits non-zero on a
failed compile or run, a log without its figures, a record that is short, garbled or missing, or a
largest tone away from the signal bin.

| Option | Run |
|---|---|
| (none) | 1024 points at bin 501 (4.893 MHz), before and after calibration |
| --gain | DC inputs of +50 mV and -50 mV without noise, prints gain, the difference of the two stage-1 residues over 100 mV |
| --gain --transistor-log FILE | also transistor_gain from a block-simulation log and gain_error_pct |
| --record 4096 --bin 2007 | the longer record |
| --spectrum PNG | both spectra in one plot |
| --linearity PNG | after calibration, a ramp of 16384 points from -1.02 FS to +1.02 FS, DNL and INL of the 10-bit code from its histogram, missing_codes |
| --gain-offset-pct P, --cubic-scale S | G1 moved by P percent through CF and s1_k3 scaled, so the start coefficients are off |
| --trace CSV | the coefficients after every update, with the ideal ones |

## Results with the typical file

All from the pipeline model with tests/cases/model_params_tt.txt, on one machine.

| Run | Figures | CPU |
|---|---|---|
| `python3 scripts/model_run.py tests/cases/model_params_tt.txt` | sndr_db 59.63, sndr10_db 57.25, sfdr_db 79.9, before calibration 59.69 and 57.19, cal_clocks 8200, coeff_error_pct 0.07 | 9.2 s |
| the same with `--gain` | gain 3.756 | 0.9 s |
| the same with `--record 4096 --bin 2007` | sndr_db 59.51, sndr10_db 57.28, sfdr_db 83.3 | 9.7 s |
| the same with `--linearity PNG` | missing_codes 63, DNL -1, INL within 0.91 LSB | 13.4 s |

The start coefficients already invert the typical stage 1, so calibration leaves the SNDR where it
was. The convergence cases are in the calibration note.

The 10-bit code misses 63 codes, spread evenly over the range, and the quantization costs about
0.5 dB of SNDR. The back end resolves the stage-1 residue in steps of 2^-7 Vref, which reach the input
as 2^-7 Vref / G1, 1.065 10-bit LSB at G1 = 3.756. Any G1 below 4 leaves codes empty in the same way,
about 1024 (1 - G1/4) of them, and calibration cannot fill them.

## Limits of the model

The model settles every stage completely, holds the output common mode at VCM, gives the later
stages' comparators their nominal thresholds, uses one set of harmonics for every input frequency and
for DC, and has no reference ripple, clock jitter or comparator metastability. PD only freezes the
decisions, so the dying amplifiers of a PD during calibration are not modelled, and the logic bench
relies on the abort rather than on the samples taken then.
