# Calibration step heavier than four units on the extracted array

## Seen

The model testbench's block simulations measure every group of the extracted stage-1 array. At tt the
step group is 33.73 fF against 1074.4 fF for the 128 units of the sampling array, 32.15 LSB at the
input instead of 32 (0.46% heavy); at ff_hot 32.18 LSB and at ss_cold 32.12 LSB. The calibration drives
the step to its nominal weight, so eta1 ends 0.43% under the stage-1 inverse at tt (0.26392 against
0.26507) and the coefficient error is 0.40% at tt, 0.28% at ss_cold and 0.62% at ff_hot, against the
row's 0.5% (`signoff sim signoff/brolift.toml model --corner C`). With mismatch the 10-bit code then
fell to 55.7 dB at tt, 55.6 dB at ss_cold and 55.2 dB at ff_hot in the worst of eight samples, while the
12-bit word kept 57.2, 57.4 and 56.9 dB.

## Cause

A unit of the step group carries 8.43 fF on the extracted array against 8.39 fF for a unit of the
sixteen-unit blocks, because its bottom-plate tab and track are shared by fewer units. The wiring
capacitance does not follow the MIM corner, so the excess grows at the low-capacitance corner. The
10-bit code also misses about 6% of its codes, because the back end resolves 1.065 LSB a step at
G1 = 3.756, which costs it about 0.5 dB against the 12-bit word.

## Fix

None yet. Either the step group's tracks are drawn like those of the blocks, so that its units carry
the same wiring, or the engine's nominal step weight takes the drawn ratio (128.6 LSB of the 12-bit word
at tt) with fractional bits in the pair error.
