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
Run C is `.ci/run` on a clean clone of commit ba314e5 with an empty HOME, which ran
`signoff run signoff/brolift.toml` at tt, ss_cold and ff_hot and then `signoff run signoff/mdac1.toml`;
the table is its spec/table.md. The 12-bit word gave SFDR 69.4 dB in the same sine run. The rows of the
pipeline model, the logic bench and the flow are not built yet, the device-voltage row is missed at
ff_hot, and all of them stand in signoff/pending. Run C ended SIGNOFF OPEN for both configurations.

| Row | Limit | Worst (where) | Range | Status |
|---|---|---|---|---|
| First-stage residue within 0.05% of full scale of its final value, from the amplification edge | at most 42 ns | 26.035 ns (ss_cold) | 13.66 to 26.035 | met on the schematic |
| Uncalibrated first-stage residue gain | at least 3.2, at most 3.9 V/V | 3.7597 V/V (ss_cold) | 3.6097 to 3.7597 | met on the schematic |
| Stage 1 amplifier, differential loop phase margin | at least 55 deg | 98.005 deg (tt) | 98.005 to 108.3 | met on the schematic |
| Stage 1 amplifier, common-mode loop phase margin | at least 55 deg | 94.701 deg (tt) | 94.701 to 101.13 | met on the schematic |
| Stage 2 amplifier, differential loop phase margin | at least 55 deg | 66.429 deg (ff_hot) | 66.429 to 76.749 | met on the schematic |
| Stage 2 amplifier, common-mode loop phase margin | at least 55 deg | 102.24 deg (ss_cold) | 102.24 to 109.01 | met on the schematic |
| Stage 3 amplifier, differential loop phase margin | at least 55 deg | 62.496 deg (ff_hot) | 62.496 to 71.683 | met on the schematic |
| Stage 3 amplifier, common-mode loop phase margin | at least 55 deg | 102.45 deg (ss_cold) | 102.45 to 109.16 | met on the schematic |
| Stage 4 amplifier, differential loop phase margin | at least 55 deg | 59.617 deg (ff_hot) | 59.617 to 67.747 | met on the schematic |
| Stage 4 amplifier, common-mode loop phase margin | at least 55 deg | 102.63 deg (ss_cold) | 102.63 to 109.9 | met on the schematic |
| Stage 5 amplifier, differential loop phase margin | at least 55 deg | 59.617 deg (ff_hot) | 59.617 to 67.747 | met on the schematic |
| Stage 5 amplifier, common-mode loop phase margin | at least 55 deg | 102.63 deg (ss_cold) | 102.63 to 109.9 | met on the schematic |
| Stage 6 amplifier, differential loop phase margin | at least 55 deg | 59.617 deg (ff_hot) | 59.617 to 67.747 | met on the schematic |
| Stage 6 amplifier, common-mode loop phase margin | at least 55 deg | 102.63 deg (ss_cold) | 102.63 to 109.9 | met on the schematic |
| Stage 7 amplifier, differential loop phase margin | at least 55 deg | 70.105 deg (ff_hot) | 70.105 to 76.549 | met on the schematic |
| Stage 7 amplifier, common-mode loop phase margin | at least 55 deg | 106.2 deg (ss_cold) | 106.2 to 113.72 | met on the schematic |
| Beta-multiplier reference within 5% of its final current, worst of supply ramps and power-down release | at most 2 us | 0.17231 us (ff_hot) | 0.058199 to 0.17231 | met on the schematic |
| Power-down release to the first valid code | at most 2 us | 1.8483 us (tt) | 1.8483 to 1.8483 | met on the schematic |
| Analog supply current in power-down at 125 C | at most 10 uA | 2.2863 uA (ff_hot temp=125) | 0.083219 to 2.2863 | met on the schematic |
| Largest code error over a full-scale DC staircase, start coefficients, endpoint fit | at most 16 LSB | 3.9723 LSB (ff_hot) | 0.62609 to 3.9723 | met on the schematic |
| SNDR of the transistor converter, 4.9 MHz at -1 dBFS, start coefficients | at least 56 dB | 60.004 dB (tt) | 60.004 to 60.004 | met on the schematic |
| Active analog power at 10 MS/s | at most 11 mW | 2.0534 mW (tt) | 2.0534 to 2.0534 | met on the schematic |
| SNDR after calibration, 4.9 MHz at -1 dBFS, with mismatch (model) | at least 56 dB | no value | | not measured |
| Model against transistors on uncalibrated first-stage residue gain | at most 0.5 % | no value | | not measured |
| Failures of the self-checking calibration-engine bench | at most 0 count | no value | | not measured |
| Outputs unknown after reset in Icarus | at most 0 count | 0 count (tt) | 0 to 0 | met |
| Setup slack, slow corner, 5% derate | at least 0 ns | no value | | not measured |
| Hold slack, slow corner, 5% derate | at least 0 ns | no value | | not measured |
| Setup slack, fast corner, 5% derate | at least 0 ns | no value | | not measured |
| Hold slack, fast corner, 5% derate | at least 0 ns | no value | | not measured |
| Routing and antenna violations after detailed routing | at most 0 count | no value | | not measured |
| Input-referred noise, rms (.noise estimate) | at most 200 uV | 174.6 uV (tt) | 174.6 to 174.6 | met on the schematic (stretch) |
| Sampling-network SFDR at 4.9 MHz | at least 66 dB | 80.914 dB (tt) | 80.914 to 88.532 | met on the schematic (stretch) |
| Input-referred calibration step from stage-1 conversions of levels 1, 64 and 127, plain and stepped (nominal 32) | at least 31, at most 33 LSB | 31.829 LSB (ss_cold) | 31.829 to 31.945 | met on the schematic |
| Largest stage-1 residue of those calibration conversions, inside Vref | at most 0.8 V | 0.70254 V (ss_cold) | 0.6765 to 0.70254 | met on the schematic |
| Over-range points at +-1.0 and +-1.05 FS whose word is not clipped with OVR set | at most 0 count | 0 count (tt) | 0 to 0 | met on the schematic |
| Largest voltage between two terminals of a stage-1 bootstrap device on a pumped node, input at +1.05 FS | at most 1.98 V | 2.027 V (ff_hot) | 1.8707 to 2.027 | missed at ff_hot, on the pending list |
| Smallest margin of a stage-1 threshold inside its 100 mV of redundancy about the nominal, with mismatch | at least 0 mV | 81 mV (tt sample 1) | 81 to 93 | met on the schematic |
| Input-referred calibration step, with capacitor and device mismatch | at least 31, at most 33 LSB | 31.92 LSB (tt sample 2) | 31.92 to 31.989 | met on the schematic |
| Uncalibrated first-stage residue gain, with capacitor and device mismatch | at least 3.2, at most 3.9 V/V | 3.7493 V/V (tt sample 6) | 3.6977 to 3.7493 | met on the schematic |
| Stage-1 comparator offset with its ladder tap, one sigma (30 mV at 3 sigma in the model) | at most 10 mV | 4.6599 mV (tt, sigma of 8 samples) | 4.6599 to 4.6599 | met on the schematic |
| SNDR of the 10-bit code DOUT[11:2], 4.9 MHz at -1 dBFS, start coefficients | at least 56 dB | 57.193 dB (tt) | 57.193 to 57.193 | met on the schematic |
| Stage-1 output common mode against VCM where stage 2 samples, input common mode 0.85 and 0.95 V | at most 20 mV | 18.65 mV (ff_hot vincm=0.95) | 2.914 to 18.65 | met on the schematic |
| Smallest room of a stage-1 threshold to the edge of its 100 mV redundancy, against a 30 mV 3-sigma comparator offset | at least 30 mV | 77.242 mV (ss_cold vincm=0.95) | 77.242 to 99.591 | met on the schematic |
| Smallest room of a stage-2 threshold to the edge of its 200 mV redundancy, at the stage-1 output common mode, against a 30 mV 3-sigma comparator offset | at least 30 mV | 163.9 mV (ss_cold vincm=0.85) | 163.9 to 199.9 | met on the schematic |

Run C took 282 CPU-minutes in all (user plus system time of GNU time around `.ci/run`) and 67 minutes of
wall time on 8 cores. That is over the 170 CPU-minutes that CI needs to land on a 2-core machine within
its 120 minutes. The table splits run C by bench, from the file times of its run folders. Each ngspice run
is one thread, so its wall time stands for its CPU time, a little high because the cores were shared.

| Bench | Runs in CI | CPU-minutes in run C |
|---|---|---|
| wakeup | tt, ss_cold, ff_hot | 66 |
| adc_dc | tt, ss_cold, ff_hot | 55 |
| adc_sine | tt | 53 |
| sampler | tt, ss_cold, ff_hot | 31 |
| stage1 | three corners, again for the planted fault and again in the mdac1 configuration | 11, with about 10 and 10 more |
| s1_cm | three corners at two input common modes | 19 |
| s1_match | 8 samples at tt | 13 |
| loops | three corners | 9 |
| powerdown | three corners at 125 C | 8 |
| s1_comparators | 8 samples at tt | 6.5 |
| stress, bias and noise | seven runs | 4 |
| `make test` | | about 3 |

Device bypass, a looser reltol and a converter deck without the logic's XSPICE devices each saved a
quarter to a half of a deck's time, but each moved a figure by more than its numerical scatter, as the
failure note on CI CPU time and the solver options records. The budget stays on the pending list.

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
| layout/ | the klayout.db script that draws the stage-1 MDAC (doc/layout.md) |
| benches/ | ngspice testbenches and their post scripts |
| rtl/ | the SystemVerilog logic |
| scripts/ | generators and plotting |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| tests/ | tests of the post scripts and the logic, with their cases |
| doc/ | design notes, the design review and failure notes |

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice 45, Icarus Verilog, KLayout with its Python module, Magic, netgen and the SKY130 PDK under
`PDK_ROOT`. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on `signoff/pending`.

Run the tests, then the whole sign-off (both commands work on a fresh clone):

```
make test
make signoff
```

`make layout` draws the stage-1 MDAC into build/layout/brolift_mdac1.gds, which both configurations
check and extract; `make signoff` draws it first. `make sine` converts the 4.9 MHz sine on transistors at tt and writes its spectrum to
doc/plots/adc_sine_spectrum.png. `make dc-plot`, after `make signoff`, draws the staircase error of each
corner. doc/plots/adc_dc_error.png is that curve from an earlier sign-off run, before the staircase moved
its levels to the thresholds.

Longer runs outside CI, whose results are recorded in doc/:

| Target | Runs | Record |
|---|---|---|
| `make crossings` | the shortest testbench of each block at ss 125 C 1.62 V, ff -40 C 1.62 V, ff 125 C 1.62 V, and tt with high resistors and low capacitors and the reverse | doc/crossings.md |
| `make mismatch` | the stage-1 matching testbenches with 30 mismatch samples at tt | doc/mismatch.md |
| `make staircase-cm` | the DC staircase at ss_cold with the input common mode at 0.85 V | doc/stage1.md |
