# Calibration

The logic calibrates stage 1 in the foreground. On a rising edge of cal_start it converts 4096 pairs
of calibration levels, each level once plain and once with the calibration step, and adapts eta1 and
eta3 of the correction D = D1 Vref/4 + eta1 Dbe + eta3 Dbe^3 by LMS so that the corrected difference of
every pair equals the step's nominal weight. The whole calibration takes 8200 clocks, 820 us at
10 MS/s, and VALID stays low for all of it. The engine is part of brolift_logic (rtl/brolift_logic.sv)
and adds no port.

## Operation

A calibration runs 512 frames of 16 clocks, each frame eight pairs. For every pair a PRBS on
x^7 + x^6 + 1 gives a level j from 1 to 127, and the logic drives stage 1 for two samples:

| Output | Plain sample | Stepped sample |
|---|---|---|
| cal | 1 | 1 |
| cal_level[6:0] | j | j |
| cal_step | 0 | 1 |
| cal_down | 1 for j >= 64 | 1 for j >= 64, the step is subtracted |
| cal_d1[5:0] | D1 + 3 ones from bit 0, D1 = clamp(round((j - 64)/16), -3, 3) | the same |

Halves round up, so j = 56 gives D1 = 0 and j = 72 gives D1 = 1. The PRBS is a Fibonacci register,
next state {s[5:0], s[6] ^ s[5]}, which starts from 127 at every calibration and visits the 127 non-zero
states in a period of 127 pairs, so every level comes up 32 or 33 times and the last 32 pairs of a
calibration repeat its start. The outputs are registered on the rising edge, so the values of edge n
apply to the sample taken at the PHI1 falling edge that follows.

Each sample carries a tag (calibration sample, stepped, step down, last pair of a frame, coarse phase,
last pair of the calibration) down a six-register line that reaches its end when the stage-A register
holds that sample, five rising edges later. Only a stepped sample whose plain sample was a calibration
sample completes a pair. For a pair, with Da and Db the back-end words eta1 Dbe + eta3 Dbe^3 of the
plain and the stepped sample (D1 is the same in both, so it drops out) and s = +1 for j >= 64, -1 below:

- e = (Da - Db) - s W, W = 128 LSB of the 12-bit word (Vref/16), e clamped to +-1023
- x1 = Dbe,a - Dbe,b, in units of 2^-8 Vref
- x3 = (Dbe,a^3 - Dbe,b^3) / 2^10, the cubes formed in the same units
- per frame, eta1 <- eta1 - 2^-k1 sum(e x1) and eta3 <- eta3 - 2^-(k3 - 10) sum(e x3), with eta1 and eta3
  in their register units of 2^-18

The reference paper's equation (30) adds its update, because its error has the opposite sign.

| Constant | Value | Use |
|---|---|---|
| CAL_FRAMES | 512 | frames of a calibration |
| COARSE_FRAMES | 32 | frames with the large steps |
| COARSE_SHIFT_LINEAR, FINE_SHIFT_LINEAR | 2, 5 | k1 |
| COARSE_SHIFT_CUBIC, FINE_SHIFT_CUBIC | 14, 18 | k3 |
| STEP_WEIGHT | 128 | W in 12-bit LSB |
| PRBS_SEED | 127 | first level of every calibration |

One frame of the linear update alone removes about 0.88 2^-k1 of an eta1 error (G1 = 3.756 of the
typical development file, x1 near 60 units), so the coarse steps take a 5% error below 0.5% in the first
32 frames and the fine steps then settle it and average the pattern noise of the pairs. x1 and x3 have
the same sign in every pair, so the two updates are coupled, and the first coarse frames swing eta3 by up
to 0.035 before it settles (the trace of `--gain-offset-pct 5 --trace FILE`).

The update of a frame is caught in candidate registers at the rising edge after the stepped sample
of its last pair leaves the stage-A register, and written two edges later. Both samples of a pair are
therefore always corrected with the same coefficients.

| Rising edge after the start edge S | Event |
|---|---|
| S | cal_busy high, first plain sample issued |
| S + 8191 | last stepped sample issued, cal low from S + 8192 |
| S + 8197 | last update caught |
| S + 8199 | last update written |
| S + 8200 | cal_busy low and VALID high, with the first word corrected by the final coefficients |

## Power-down, wake-up and reset

The coefficients sit in the rst_n domain and survive PD. PD clears the rest of the engine at once,
like the wake-up state, so cal, cal_busy and VALID fall within the gate delays, and the calibration
does not resume after wake-up. The coefficient registers see PD only through pd_sync sampled twice
on clk. A caught update is written only if that sampled PD stayed low since it was caught, and PD
seen there restores the values that were held when the calibration began, on the third rising edge
after PD rises. A PD edge that falls on the edge that catches an update can therefore spoil only the
candidate, never the coefficients.

PD that rises after the rising edge S + 8198, while cal_busy is still high for its last two clocks,
keeps the finished coefficients, because the last update is already written. cal_busy then falls the
same way as after an abort, so a host that needs to know whether a calibration finished must not
assert PD within 200 ns of the end of cal_busy's 8200 clocks.

A rising edge of cal_start while PD is low but VALID has not risen yet is held, with cal_busy high
at once. The calibration begins on the rising edge after the wake-up count finishes, the 19th rising
edge after PD falls, so VALID stays low from PD through the end of the calibration. An edge of
cal_start in PD or during a calibration is ignored. rst_n clears everything and sets eta1 and eta3
to the start values of rtl/brolift_start_coeffs.svh.

## Results on the pipeline model

The figures below come from the pipeline model with the hand-written typical parameter file
(`python3 scripts/model_run.py tests/cases/model_params_tt.txt` with the options shown), not from
transistors. Gain offsets move CF so that G1 lies that far from the gain that the start coefficients
invert. The ideal coefficients are the fit of the model's own stage-1 inverse, and the coefficient
error is the largest error of eta1 r + eta3 r^3 over the residue range, in percent of the ideal
eta1 r there.

| Case (options) | eta1, ideal | eta3, ideal | Coefficient error | SNDR at start, calibrated | 10-bit SNDR at start, calibrated |
|---|---|---|---|---|---|
| typical (none) | 0.26592, 0.26624 | 0.00112, 0.00008 | 0.07% | 59.7, 59.6 dB | 57.2, 57.3 dB |
| G1 5% high, no cubic term (`--gain-offset-pct 5 --cubic-scale 0`) | 0.25386, 0.25356 | -0.00005, 0 | 0.11% | 43.1, 59.9 dB | 43.1, 57.6 dB |
| G1 5% low, cubic term doubled (`--gain-offset-pct -5 --cubic-scale 2`) | 0.28059, 0.28025 | -0.00019, 0.00017 | 0.07% | 43.0, 59.2 dB | 42.9, 57.1 dB |
| strong compression (`--cubic-scale 120`) | 0.26644, 0.26624 | 0.00872, 0.00986 | 0.14% | 55.6, 59.5 dB | 54.4, 57.5 dB |

The calibrated eta1 lands 0.1% to 0.15% above the stage-1 inverse, because it also takes up the
gain error of stage 2 (0.11% in the file). eta3 is poorly defined at tt: the typical cubic term moves
the word by less than 0.1 LSB, and the back end resolves the residue in steps of 2^-7 Vref, so the pairs
carry a fixed quantization pattern over the 127 levels that the thermal noise dithers only in part.
The converged eta3 then wanders by about 0.001 about its ideal, and eta1 moves with it so that the
correction stays within 0.2% of the ideal. With the cubic term raised 120 times, as at 125 C and
1.62 V where stage 1 compresses by 6% at the ends of its range, eta3 comes within 12%.

## Self-checking bench

`python3 scripts/logic_bench.py` compiles tests/brolift_logic_bench.sv with the pipeline model and the
logic in Icarus and prints `failures = N`, with the number of checks and the calibration time. It
runs on the typical parameter file and checks:

- convergence from start coefficients 5% off in G1 both ways, with the cubic term zero or doubled, and
  with the strong compression above, each to within 0.5% (and eta3 within 30% in the last case), and
  the DC words over +-0.95 FS within one 10-bit LSB of the line after calibration, less their offset
- saturation and OVR at +-1.0 and +-1.05 FS
- every calibration sample: pairs plain then stepped on one level, 127 distinct non-zero levels in the
  first 127 pairs, the x^7 + x^6 + 1 recurrence, a period of 127, cal_d1 and cal_down of each level,
  no calibration output outside calibration, 8192 samples and 8200 clocks
- PD during calibration: cal, cal_busy and VALID low 1 ns after PD, coefficients back at the values of
  the calibration's start, VALID again 18 rising edges after PD falls, no calibration afterwards
- cal_start during wake-up: held with cal_busy high, calibration from the 19th rising edge after PD,
  VALID low until it ends
- rst_n during calibration: coefficients at their start values and every output cleared at once
- alignment of every stage: a second copy of the logic sees one bit of one stage inverted for one
  sample, and only that sample's word moves, by 512 for stage 1 and by the stage's weight for stages 2
  to 7 and the flash

It took 17 to 22 CPU-seconds and gave `failures = 0` in about 181,000 checks. tests/faults/lms_update_sign.patch
reverses the sign of the update. On a copy of the project with that patch the bench reported 187
failures, the first of them the convergence of the first case.

## Size

Yosys (`read_slang`, `synth -top brolift_logic`) maps the logic to 10047 generic cells, 385 of them
flip-flops. Before the engine existed it gave 2359 cells, because constant coefficients let it fold the
two correction multipliers.
