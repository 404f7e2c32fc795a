# Brolift datasheet

Brolift is a 10-bit, 10 MS/s pipelined ADC hard macro on SKY130 for a microcontroller. A bootstrapped
switch samples the 1.6 Vpp differential input straight onto a 2.5-bit first stage whose telescopic
amplifier has only about 35 dB of open-loop gain. Six 1.5-bit stages and a 2-bit flash resolve the
residue. A foreground LMS engine in the logic measures the first stage against a step of four unit
capacitors and removes its gain error and third-order term, so the front end stays fast, small and low
in power. The output is a 12-bit word whose upper ten bits are the 10-bit code.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | in | analog input, 1.6 Vpp differential, common mode 0.85 to 0.95 V |
| VREFP, VREFN, VCM | in | 1.3 V, 0.5 V and 0.9 V from the system, decoupled inside the macro |
| PHI1, PHI2 | in | non-overlapping 10 MHz phases, 1.5 ns gaps, 0.5 ns edges; the logic runs on PHI1 |
| PD | in | power-down, active high, asynchronous |
| RST_N | in | asynchronous reset of the logic, coefficients to their start values |
| CAL_START | in | a rising edge starts a foreground calibration |
| VDDA, VSSA | supply | 1.62 to 1.98 V |
| DOUT[11:0] | out | offset binary, 10-bit code in DOUT[11:2], saturating at 0 and 4095 |
| VALID | out | DOUT is a converted sample |
| OVR | out | the word was clipped |
| CAL_BUSY | out | a calibration is pending or running |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply VDDA | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Input | 1.6 Vpp differential full scale (0.8 V peak), common mode 0.85 to 0.95 V |
| References | VREFP 1.3 V, VREFN 0.5 V, VCM 0.9 V, each through at most 25 ohm |
| Clock | PHI1 and PHI2 at 10 MHz, non-overlapping |

The input common mode may sit anywhere in VCM +-50 mV. The s1_cm testbench holds every stage-1 and
stage-2 decision threshold inside its redundancy over that range with a 30 mV 3-sigma comparator
offset at every corner. The stage-1 output common mode then stays within 40 mV of VCM at every corner,
against the 20 mV that the design aims at (see Limitations).

## Timing

The macro samples the input on the falling edge of PHI1 and delivers each word six clocks later, on a
rising edge of PHI1. Read DOUT, VALID and OVR on the falling edge of PHI1.

| Event | Timing |
|---|---|
| Sampling instant | PHI1 falling (the early internal phase p1e, 0.5 ns before the pin) |
| Latency | 6 clocks from the sampling edge to the falling edge at which the word is read |
| Power-down | PD high stops the bias, the amplifiers, the pumps and the comparator clocks at once; the logic keeps its coefficients |
| Wake-up | PRESET for 8 clocks after PD falls, VALID 18 rising edges after PD falls, about 1.85 us |
| Calibration | on the rising edge of CAL_START, 8200 clocks (820 us) with CAL_BUSY high and VALID low |

A CAL_START edge during wake-up is held, and the calibration starts when the wake-up count ends. An edge
in power-down or during a calibration is ignored. PD during a calibration aborts it and restores the
coefficients that were held at its start; PD in the last two clocks of CAL_BUSY keeps the finished
coefficients. RST_N sets the coefficients to the typical-corner values, which the converter uses until
its first calibration. Calibrate after power-up and whenever the supply or the temperature has moved.

## Calibration

In calibration the input switches stay open and the first stage converts levels j of its own
capacitor array, picked by a 7-bit PRBS (x^7 + x^6 + 1) from 1 to 127, once plain and once with the step
group switched. The step is subtracted for j >= 64 and added below, and the stage decision is forced to
clamp(round((j - 64)/16), -3, 3). LMS drives the corrected difference of each pair to the step's nominal
weight, 32 LSB of the 10-bit code, and updates the gain and cubic coefficients once every 16 clocks.
doc/calibration.md gives the arithmetic and the engine's registers.

## Limitations

- The back end resolves the residue in steps of 2^-7 Vref, 1.065 LSB of the 10-bit code at the input
  for a stage-1 gain of 3.756, so the 10-bit code misses about 6% of its codes (63 at tt), where the DNL
  is -1. The INL stays within 1 LSB after calibration on the model.
- The stage-1 output common mode misses its 20 mV window at ff_hot with a 0.95 V input common mode
  (40.4 mV) and at ss_cold with 0.85 V (23.1 mV), on the extracted stage 1. The decision thresholds
  still keep their margins there.
- The bootstrap's largest device voltage reaches 2.027 V at ff_hot, against the 1.98 V of the supply.
- The step group carries 0.46% more capacitance than four units of the sampling array on the extracted
  layout, so calibration leaves the gain coefficient about 0.4% low.
