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
                          +--[6 sampled-tap StrongARM + SR]--+           |    1.5-bit flip-around MDACs, Miller OTAs, SC CMFB
 VREFP/VREFN/VCM --[16-segment ladder, decoupling]|          |                  |
 PHI1/PHI2 --[clock generator: early phases, comparator clocks, PD gating]     |
 PD --[beta-multiplier bias with start-up]   D1[5:0]         |             D2..D7, DF (15 bits)
                                               v                                v
                    brolift_logic: capture, align, add, correct stage 1 --> DOUT[11:0], VALID, OVR, PRESET
```

## Results

Every figure below comes from simulation of the schematic netlists in ngspice (no layout is drawn yet).
Run A is `signoff run signoff/brolift.toml` on a clean clone of commit ff92226, at tt, ss_cold and ff_hot
(its spec/table.md). Its sine conversion was stopped before the end, because the deck's power line
could not run, so the last two rows come from run B, `signoff sim signoff/brolift.toml adc_sine --corner tt`
at commit ac2e1a7, whose stage-1 cells predate the power-down guards. In run B the SNDR figures were
computed by benches/post/adc_sine.py from its code log, and the power from the average VDDA current that
the deck measured. The rows of the pipeline model, the logic bench and the flow are not built yet and
stand in signoff/pending.

| Row | Limit | Worst (corner) | Range over corners | From |
|---|---|---|---|---|
| First-stage residue within 0.05% of full scale of its final value, from the amplification edge | at most 42 ns | 29.114 ns (ss_cold) | 12.314 to 29.114 | schematic |
| Uncalibrated first-stage residue gain | at least 3.2, at most 3.9 V/V | 3.7571 V/V (ss_cold) | 3.6087 to 3.7571 | schematic |
| Stage 1 amplifier, differential loop phase margin | at least 55 deg | 97.432 deg (tt) | 97.432 to 106.17 | schematic |
| Stage 1 amplifier, common-mode loop phase margin | at least 55 deg | 93.466 deg (tt) | 93.466 to 99.55 | schematic |
| Stage 2 amplifier, differential loop phase margin | at least 55 deg | 66.429 deg (ff_hot) | 66.429 to 76.749 | schematic |
| Stage 2 amplifier, common-mode loop phase margin | at least 55 deg | 102.24 deg (ss_cold) | 102.24 to 109.01 | schematic |
| Stage 3 amplifier, differential loop phase margin | at least 55 deg | 62.496 deg (ff_hot) | 62.496 to 71.683 | schematic |
| Stage 3 amplifier, common-mode loop phase margin | at least 55 deg | 102.45 deg (ss_cold) | 102.45 to 109.16 | schematic |
| Stage 4 amplifier, differential loop phase margin | at least 55 deg | 59.617 deg (ff_hot) | 59.617 to 67.747 | schematic |
| Stage 4 amplifier, common-mode loop phase margin | at least 55 deg | 102.63 deg (ss_cold) | 102.63 to 109.9 | schematic |
| Stage 5 amplifier, differential loop phase margin | at least 55 deg | 59.617 deg (ff_hot) | 59.617 to 67.747 | schematic |
| Stage 5 amplifier, common-mode loop phase margin | at least 55 deg | 102.63 deg (ss_cold) | 102.63 to 109.9 | schematic |
| Stage 6 amplifier, differential loop phase margin | at least 55 deg | 59.617 deg (ff_hot) | 59.617 to 67.747 | schematic |
| Stage 6 amplifier, common-mode loop phase margin | at least 55 deg | 102.63 deg (ss_cold) | 102.63 to 109.9 | schematic |
| Stage 7 amplifier, differential loop phase margin | at least 55 deg | 70.105 deg (ff_hot) | 70.105 to 76.549 | schematic |
| Stage 7 amplifier, common-mode loop phase margin | at least 55 deg | 106.2 deg (ss_cold) | 106.2 to 113.72 | schematic |
| Beta-multiplier reference within 5% of its final current, worst of supply ramps and power-down release | at most 2 us | 0.17291 us (ff_hot) | 0.071551 to 0.17291 | schematic |
| Power-down release to the first valid code | at most 2 us | 1.7483 us (ss_cold) | 1.7483 | schematic |
| Analog supply current in power-down at 125 C | at most 10 uA | 2.2826 uA (ff_hot temp=125) | 0.084362 to 2.2826 | schematic |
| Largest code error over a full-scale DC staircase, start coefficients, endpoint fit | at most 16 LSB | 4.2584 LSB (ff_hot) | 0.8508 to 4.2584 | schematic |
| Outputs unknown after reset in Icarus | at most 0 count | 0 count (tt) | 0 | RTL |
| Input-referred noise, rms (.noise estimate) (stretch) | at most 200 uV | 174.44 uV (tt) | 174.44 | schematic |
| Sampling-network SFDR at 4.9 MHz (stretch) | at least 66 dB | 80.342 dB (tt) | 80.342 to 85.523 | schematic |
| Input-referred calibration step from stage-1 conversions of levels 1, 64 and 127, plain and stepped (nominal 32) | at least 31, at most 33 LSB | 31.923 LSB (ff_hot) | 31.923 to 31.987 | schematic |
| Largest stage-1 residue of those calibration conversions, inside Vref | at most 0.8 V | 0.70363 V (ss_cold) | 0.67631 to 0.70363 | schematic |
| Over-range points at +-1.0 and +-1.05 FS whose word is not clipped with OVR set | at most 0 count | 0 count (tt) | 0 | schematic |
| SNDR of the transistor converter, 4.9 MHz at -1 dBFS, start coefficients | at least 56 dB | 60.26 dB (tt) | 57.29 dB for the 10-bit code, SFDR 69.24 dB | schematic, run B |
| Active analog power at 10 MS/s | at most 11 mW | 2.02 mW (tt) | 1.120 mA from VDDA | schematic, run B |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | in | analog input, 1.6 Vpp differential, common mode 0.85 to 0.95 V |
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
doc/plots/adc_sine_spectrum.png. `make dc-plot`, after `make signoff`, draws the staircase error of each
corner. doc/plots/adc_dc_error.png is that curve from an earlier sign-off run, before the staircase moved
its levels to the thresholds.

Longer runs outside CI, whose results are recorded in doc/:

| Target | Runs | Record |
|---|---|---|
| `make crossings` | the shortest testbench of each block at ss 125 C 1.62 V, ff -40 C 1.62 V, ff 125 C 1.62 V, and tt with high resistors and low capacitors and the reverse | doc/crossings.md |
| `make mismatch` | the stage-1 matching testbenches with 30 mismatch samples at tt | doc/mismatch.md |
| `make staircase-cm` | the DC staircase at ss_cold with the input common mode at 0.85 V | doc/stage1.md |
