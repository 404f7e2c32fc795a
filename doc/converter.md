# Converter top level

brolift_core wires the blocks of the other notes into the macro. The references come in through the pins
and are decoupled by brolift_refdecap (20 pF between VREFP and VREFN, 20 pF from each reference and from
VCM to VSSA), which recharges through the 25 ohm of a system source in about 0.5 ns. One 16-segment ladder
serves all 21 comparators. brolift_bias gives each of the seven amplifiers its own 10 uA, and
brolift_clkgen makes every phase from PHI1 and PHI2.

## Clocks

| Net | Made from | Use |
|---|---|---|
| p1e, p1eb | PHI1, gated by PD | stage-1 and odd-stage summing-node switches, so the sample is taken when p1e falls |
| p1, p1b | p1e delayed about 0.6 ns | input switches of odd stages, amplify phase of even stages |
| p2e, p2eb, p2, p2b | PHI2, the same way | even-stage sampling, odd-stage amplification |
| cka | low while p1e is high | stage-1, stage-3, stage-5 and stage-7 comparators, which decide when p1e falls |
| ckb | low while p2e is high | stage-2, stage-4, stage-6 and flash comparators |

The late phase trails the early one by 0.6 ns at tt and 1.0 ns at ss, -40 C, 1.62 V, which leaves 0.65 ns
of non-overlap from the 1.5 ns gap of the bench clock. In PD every phase and both comparator clocks are
low. The drivers sit on sleep rails that PD cuts (see the failure note on the clock generator).

## Power-down and wake-up

PD reaches the bias, the clock generator, the ladder and every amplifier directly. PRESET comes from the
logic, which holds it high while PD is high and for eight clocks after PD falls. Eight clocks cover the
bias start (under 0.2 us at every corner in the bias bench) and the two clocks of preset that the
amplifiers need. VALID rises 18 clocks after PD falls, so the first valid word is the fifth conversion of the stage-1 reference loop after PRESET.

## Start coefficients

The logic resets eta1 and eta3 to the values that invert the stage-1 transfer at tt. The stage1_transfer
bench converts a slow ramp across D1 = -1, 0 and +1 and fits the residue with a cubic. Its run at tt on
the extracted stage-1 MDAC (`signoff sim signoff/brolift.toml stage1_transfer --corner tt`, commit
20bbcbc) gave a gain of 3.718 and a cubic term of -0.092 per V squared, with 1.10 mV rms left over, so
eta1 = 0.26896 and eta3 = 0.00031. rtl/brolift_start_coeffs.fit keeps those figures, and
scripts/start_coeffs.py turns them into rtl/brolift_start_coeffs.svh. The cubic term is poorly
defined by a ramp over D1 = -1 to +1, whose residues stay within 0.36 V: a run before the last change
to the reference loop's integration current gave -0.111 per V squared, and calibration sets eta3
anyway.

## Simulation cost

The whole converter is about 1,800 transistors and 530 MIM capacitors. ngspice spends about 100 s
expanding the netlist and then about 5 minutes of CPU per microsecond of converter time (KLU, one
thread, 2 ns largest step). adc_sine therefore takes about an hour at tt and sets the length of a
sign-off run. adc_dc holds each staircase level for one clock, since the level changes while the input
switch is open and the next sampling phase tracks it for 48 ns. wakeup releases PD at 0.2 us.

## Back-end gain in the SNDR budget

The Miller amplifiers lose gain at low supply and high temperature. At ff, 125 C and 1.62 V the loops
testbench (`signoff sim signoff/brolift.toml loops --corner ff_hot --at vdd=1.62`, schematic) gives an A0
of 55.0 dB for stage 2, 54.4 dB for stage 3 and 52.6 dB for stages 4 to 7, against 61.4 to 63.3 dB at
ff_hot and 1.98 V. The closed-loop gain errors are then 0.6 to 1.2%, which leaves a sawtooth of about
0.17 mV rms at the input that the stage-1 coefficients cannot remove.

We keep the amplifiers and carry this line in the budget instead of the 0.10 mV planned for A0 = 50 dB
with a wider feedback factor.

| Term, rms at the input | ff, 125 C, 1.62 V |
|---|---|
| Back-end quantization, rounding, thermal and calibration residue, as planned for ff_hot | 0.60 mV |
| Uncorrected back-end gain error, from the A0 above | 0.17 mV |
| Total for the 12-bit word | 0.625 mV, 58.1 dB |
| Total for the 10-bit code (rounding to 10 bits in place of 12) | 0.763 mV, 56.4 dB |

The 10-bit code keeps only 0.4 dB above the specification's 56 dB at this crossing, so the pipeline model
must take the gain of each back-end stage from the loops testbench at its own corner rather than an
ideal 2, and the model's SNDR row then carries the line at every corner.
