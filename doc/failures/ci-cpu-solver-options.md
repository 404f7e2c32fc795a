# CI CPU time and the solver options

## Seen

Run C of `.ci/run` took 282 CPU-minutes against the 170 that CI may use. We tried three solver levers on
the decks that cost the most, each on the netlists of run C (schematic), and compared every figure with run C
at the same corner. Each saved time and each moved a figure by more than its numerical scatter.

| Lever | Bench and corner | CPU time | Figures against run C |
|---|---|---|---|
| `.option bypass=1` | adc_sine, first 1 us, tt | 205 s against 250 s in the transient | 9 of the first 40 words moved, 3 valid ones by 4 or 5 codes |
| `option bypass=1` | sampler, first 1.5 us, tt | 150 s against 233 s in the transient | first ten held samples within 10 uV of run C |
| `option bypass=1` | sampler, tt, ff_hot, ss_cold | 532, 430 and 495 s | SFDR 81.34, 81.85 and 86.88 dB against 80.91, 81.82 and 88.53 dB |
| `option bypass=1` | s1_cm, ff_hot, input common mode 0.95 V | 113 s against 252 s in the transient | ocm_error_mv 19.07 against 18.61, thr2 moved by 1 mV |
| `.option reltol=2e-3` | wakeup, tt, ff_hot, ss_cold | 994, 958 and 951 s | same wake time and words at tt and ff_hot; at ss_cold the first seven valid words were 2287 against a settled 2292, and the bench failed |
| no logic in the deck, so ngspice keeps trtol at 7 | adc_sine, first 2 us, tt | 289 s against 582 s in the transient | 2 of the first 20 conversions took other decisions in stages 4, 5 and the flash |

The short runs are plain ngspice runs of the run C decks, each compared with the same deck without the
lever on the same machine. The whole runs are `signoff sim signoff/brolift.toml BENCH --corner C`, whose
CPU time compares with the 649, 590 and 601 s of the sampler and the 1336, 1287 and 1363 s of wakeup in run C,
where the cores were shared. A plain run of the sampler deck cut at 1.5 us moved the first ten held samples
by 5 uV rms from run C. That much scatter spreads the SFDR by 0.2 dB at tt and 0.4 dB at ss_cold, while
device bypass moved the samples by 8 uV rms at tt and 24 uV rms at ss_cold. Gear integration cost 37%
more iterations in the first microsecond of the sine deck. A largest step of 10 ns instead of 2 ns saved
4% of its iterations. Leaving the output word off the logic's bridges saved nothing.

## Cause

Bypass reuses a transistor's evaluation while its voltages stay inside reltol, which is 2 mV at 2e-3 and
so of the order of a 10-bit LSB in the converter. The back-end comparators that decide near a threshold
then flip, and a word moves by one 10-bit LSB. Four-code moves in a seventh of the sine record would cost
the SNDR about 3.5 dB. The sampler's held charge and the stage-1 output common mode are read to a few
microvolts and tenths of a millivolt, where bypass shows too. At ss_cold the looser tolerance put the
wake-up words 5 codes under the settled word for seven clocks after VALID, where the default puts them on it.

When a deck holds XSPICE devices, ngspice lowers trtol from 7 to 1 for the whole circuit, which doubles the
transient time of every converter deck. The logic drives nothing but PRESET into the analog blocks until
the calibration engine is built, so a converter deck could run without it and the logic could be run on
the recorded decisions afterwards. The decisions then change as they do under any other step control.

## Fix

None of these levers is used, and the decks keep their options. The budget stays on the pending list. It
needs fewer or shorter runs rather than a looser solver.

## Later

With the logic's inputs seen 20 ns late and the word off the analog nets, `set xtrtol=7` runs the
staircase, sine and power-down testbenches without time reversals (the failure note on the
co-simulation's time reversals). The sine at tt then took 2119 CPU-seconds with 58.93 dB, and the
staircase at tt 680 s with 1.36 LSB, against about 53 and 18 CPU-minutes at trtol 1. The wake-up testbench
keeps trtol at 1, because its delayed PD edge falls into the bias start.

