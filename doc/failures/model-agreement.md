# Model against transistors on the stage-1 gain

## Seen

The model_gain testbench (`signoff sim signoff/brolift.toml model_gain --corner C`, the model built
from block simulations of the extracted stage-1 MDAC and the other blocks on the schematic) first
missed at ff_hot: model 3.7290 against 3.7093 on the transistors (0.53%), with 0.39% at tt and 0.32% at
ss_cold. With the 16 um summing-node switches, CI run L gave 0.53% at tt (model 3.7372 against
3.7174), 0.80% at ss_cold and 0.36% at ff_hot, against a limit of 0.5%.

## Cause

Three faults: two in the model and one in the transistor reading that it was held to.

- The amplifier fit. The model's stage 1 is the charge equation with the measured capacitors and an
  amplifier curve v/a0 + k3 v^3 fitted to five calibration conversions, whose residues lie at 0,
  +-0.51 and +-0.70 V. The cubic that passes through those points gives the wrong slope about zero. In
  a copy of the conversion deck at tt (extracted stage 1), calibration levels 60 and 68 at D1 = 0, the
  reference path's own +-50 mV, gave a gain of 3.7221 and levels 56 and 72 gave 3.7241, while the
  fitted charge equation gave 3.7372 (a0 = 81.0, k3 = 0.00235).
- The input path. Nothing in the parameter file carried the gain of the input path through the
  bootstraps. In a copy of the transistor-gain deck at tt, +-50 mV in the fifth and sixth conversions
  gave 3.7136 and +-75 mV gave 3.7157, 0.2% under the reference path.
- The transistor reading. The transistor-gain deck read +50 and -50 mV in the second and third
  clocks after PRESET, as the stage1 testbench does, while the reference loop of the stage-1 CMFB
  still moves. In a copy with +-50 mV alternating for 40 conversions at ss_cold (extracted stage 1),
  the gain was 3.717 in conversions 2 and 3, 3.681 and 3.677 in conversions 4 to 7, 3.687 and 3.689
  in conversions 8 to 11, and 3.686 from the twelfth to the thirty-ninth. At tt it fell from 3.7174
  in conversions 2 and 3 to 3.7136 in conversions 5 and 6. A converter runs in the settled state:
  the calibration alone takes 8200 clocks.

## Attempts

Each is a `signoff sim` of model_gain at the three corners on the working tree; the figure is the
row's, model against transistors.

| Attempt | tt | ss_cold | ff_hot |
|---|---|---|---|
| Run L, for reference | 0.53% | 0.80% | 0.36% |
| Six input conversions (+-75 mV about the middles of D1 = 0, 2 and -2) and levels 56 and 72 at D1 = 0, fitted with the five calibration conversions and an input-path gain; transistor gain still in clocks 2 and 3 | 0.056% | 0.75% | 0.019% |
| Four input conversions (D1 = 0, +2, -2) and levels 56 and 72, transistor gain read in clocks 8 and 9 | 0.23% | 0.024% | 0.105% |
| The same without levels 56 and 72 | 0.21% | 0.004% | 0.098% |
| Two input conversions at D1 = 0 without levels 56 and 72: the amplifier came from the calibration levels alone, and the input-path gain took up its error (0.9957 at tt) | 0.12% | 0.010% | 0.11% |
| Two input conversions at D1 = 0 and calibration levels 56 and 72 at D1 = 0 (kept) | 0.106% | 0.022% | 0.174% |

The conversions of the input cost more than twice the CPU of a calibration conversion, because the
bootstraps track: alone on the machine, the conversion deck with four of them took 91 s against 44 s
for the eight-conversion deck before, measured one after the other.

## Fix

- The model carries s1_input_gain, the gain of the input path against the charge equation's, and
  the array samples s1_input_gain (x + samp_hd2 x^2 + samp_hd3 x^3).
- The conversion deck holds the bootstraps and the six comparators. After the calibration
  conversions, now with levels 56 and 72 at D1 = 0 beside levels 1, 64 and 127, it converts +75 and
  -75 mV through the bootstraps with the comparators deciding, reads the decision from the plates,
  and fits a0, k3, vos and s1_input_gain to all nine residues together.
- The transistor-gain deck alternates +50 and -50 mV from the second clock to the ninth and reads
  the gain in the eighth and ninth. It also prints the gain of the second and third clocks as
  transistor_gain_after_preset.
- The ideal stage-1 correction is taken against the sampled value, because the input-path gain
  scales the whole converter and a correction that took it out would step at every change of D1.

The input-path gain came out 0.9960 at tt, 0.9992 at ss_cold and 0.9972 at ff_hot, and a0 78.7, 65.9
and 76.3.

## After the fix

Run P (`.ci/run` on a clean clone of commit b819b2b) gave 0.106%, 0.022% and 0.174% at tt, ss_cold
and ff_hot. The refitted amplifier moved the other model rows: the 10-bit SNDR with mismatch went from
55.97, 56.1 and 55.56 dB (run L) to 55.95, 56.58 and 55.92 dB, and the coefficient error after
calibration from 0.49%, 0.37% and 0.57% to 0.42%, 0.34% and 0.65%, which misses at ff_hot by more than
before. The conversion deck costs about three times its old CPU: 103 to 127 s in each of the 28 runs of
run P that simulate it, and 113 s alone on the machine against 37 s for the deck before.
