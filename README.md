# Brolift

Brolift is a 10-bit, 10 MS/s pipelined ADC hard macro on SKY130 for a microcontroller. Its first stage
uses a deliberately low-gain residue amplifier (about 35 dB open loop), which a foreground LMS engine
calibrates for gain error and third-order nonlinearity against a perturbation step set by capacitor
matching. A bootstrapped switch samples the 1.6 Vpp differential input straight onto the stage-1
array, without a sample-and-hold. Six 1.5-bit stages and a 2-bit flash resolve the residue. The logic
aligns the stage decisions, applies the stage-1 correction and delivers a 12-bit word whose upper ten
bits are the 10-bit code.

```
 VINP/VINN --[bootstrap]--+--[stage 1: 128+32+4 units a side, telescopic OTA]--[2]--[3]--[4]--[5]--[6]--[7]--[2-bit flash]
                          +--[6 StrongARM + SR]--+           |    1.5-bit flip-around MDACs, Miller OTAs, SC CMFB
 VREFP/VREFN/VCM --[16-segment ladder, decoupling]|          |                  |
 PHI1/PHI2 --[clock generator: early phases, comparator clocks, PD gating]     |
 PD --[beta-multiplier bias with start-up]   D1[5:0]         |             D2..D7, DF (15 bits)
                                               v                                v
                    brolift_logic: capture, align, add, correct stage 1 --> DOUT[11:0], VALID, OVR, PRESET
```

## Results

RESULTS_TABLE

## Pins

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | in | analog input, 1.6 Vpp differential about 0.9 V |
| VREFP, VREFN, VCM | in | 1.3 V, 0.5 V and 0.9 V references from the system, decoupled inside the macro |
| PHI1, PHI2 | in | non-overlapping 10 MHz clock phases |
| PD | in | power-down, active high; the logic keeps its coefficients |
| VDDA, VSSA | supply | 1.62 to 1.98 V analog supply |
| DOUT[11:0] | out | offset-binary word, 10-bit code in DOUT[11:2], saturating at 0 and 4095 |
| VALID | out | low from reset and PD until the pipeline has woken |
| OVR | out | the word was clipped |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, on the kit's devices |
| benches/ | ngspice testbenches and their post scripts |
| rtl/ | the SystemVerilog logic |
| scripts/ | generators and plotting |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| tests/ | tests of the post scripts and the logic, with their cases |
| doc/ | design notes, the design review and failure notes |

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice 45, Icarus Verilog and the SKY130 PDK under `PDK_ROOT`. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on `signoff/pending`.

Run the tests, then the whole sign-off (both commands work on a fresh clone):

```
make test
make signoff
```

`make sine` converts the 4.9 MHz sine on transistors at tt and writes its spectrum to
doc/plots/adc_sine_spectrum.png.
