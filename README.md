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

## Getting started

The first command runs the main job in a few seconds: the real-number pipeline model at tt, with its
parameters from the block simulations of the transistor cells (model/params/tt.txt), calibrates stage 1
and converts the 4.9 MHz sine at -1 dBFS, prints the SNDR of the 12-bit word and of the 10-bit code, and
writes the spectrum before and after calibration to build/model/tt_spectrum.png. The second runs the
tests.

```
make model
make test
```

`make signoff` runs the whole sign-off of both configurations (see Tools), and `make sine` converts the
sine on transistors at tt.

## Results

Every figure below comes from ngspice, Icarus or the OpenROAD flow. Run P is `.ci/run` on a clean clone
of commit b819b2b with an empty HOME, which ran `make test` (251 passed) and `signoff run` on both
configurations; the table is brolift's spec/table.md with its Status column made more precise. Signoff
labels every row of brolift "on the schematic", because most blocks are schematic netlists. The rows
whose testbenches hold brolift_mdac1 (stage1, adc_dc, adc_sine, wakeup, powerdown, s1_cm, s1_match and
cal_drive) simulate it as its capacitance extraction. The model rows run the real-number pipeline model
built from block simulations at the same corner and mismatch sample, with the extracted stage 1 and the
rest on the schematic, and without the sampling network's harmonics (see signoff/pending). The loop,
noise, sampler, stress and comparator testbenches build their parts from schematic cells.

Run P ended SIGNOFF OPEN for brolift: 47 of its 52 rows were met, every row missed stands on
signoff/pending, and the three planted faults (a reversed step in the decode cell, the sign of the LMS
update, a three-unit step group in the drawing) were caught. The wake-up row has no value, because at
ss_cold the word toggles between two words one back-end step apart and the testbench finds no settled
word (doc/failures/wakeup-ss-cold-word-toggle.md); tt and ff_hot woke in 1.848 us. mdac1 ended SIGNOFF
PASS: DRC in KLayout and Magic, LVS, extraction, residue settling on the extracted block alone (25.3, 34.4
and 18.1 ns at tt, ss_cold and ff_hot) and the planted layout fault. The transistor sine at tt gave
58.17 dB for the 12-bit word, 57.65 dB for the 10-bit code and 2.41 mW. The engine's own run through
stage 1 gave eight pairs within 0.51% of the model's prediction and every residue within 1.01 mV. The
model's uncalibrated stage-1 gain came within 0.11%, 0.022% and 0.17% of the transistors' at tt, ss_cold
and ff_hot.

| Row | Limit | Worst (where) | Range | Status |
|---|---|---|---|---|
| First-stage residue within 0.05% of full scale of its final value, from the amplification edge | at most 42 ns | 34.44 ns (ss_cold) | 18.137 to 34.44 | met with stage 1 extracted |
| Uncalibrated first-stage residue gain | at least 3.2, at most 3.9 V/V | 3.7177 V/V (tt) | 3.6989 to 3.7177 | met with stage 1 extracted |
| Stage 1 amplifier, differential loop phase margin | at least 55 deg | 100.75 deg (ff_hot) | 100.75 to 111.68 | met on the schematic |
| Stage 1 amplifier, common-mode loop phase margin | at least 55 deg | 94.391 deg (ff_hot) | 94.391 to 101.37 | met on the schematic |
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
| Power-down release to the first valid code | at most 2 us | no value (ss_cold found no settled word) | 1.848 us at tt and ff_hot | missed at ss_cold with stage 1 extracted |
| Analog supply current in power-down at 125 C | at most 10 uA | 2.2827 uA (ff_hot temp=125) | 0.086732 to 2.2827 | met with stage 1 extracted |
| Largest code error over a full-scale DC staircase, start coefficients, endpoint fit | at most 16 LSB | 2.5411 LSB (ss_cold) | 1.27 to 2.5411 | met with stage 1 extracted |
| SNDR of the transistor converter, 4.9 MHz at -1 dBFS, start coefficients | at least 56 dB | 58.166 dB (tt) | 58.166 to 58.166 | met with stage 1 extracted |
| Active analog power at 10 MS/s | at most 11 mW | 2.4095 mW (tt) | 2.4095 to 2.4095 | met with stage 1 extracted |
| SNDR after calibration, 4.9 MHz at -1 dBFS, with mismatch (model) | at least 56 dB | 57.261 dB (ff_hot sample 3) | 57.261 to 59.154 | met on the model, built from stage 1 extracted and the rest schematic |
| Model against transistors on uncalibrated first-stage residue gain | at most 0.5 % | 0.17365 % (ff_hot) | 0.021611 to 0.17365 | met on the model, built from stage 1 extracted and the rest schematic |
| Failures of the self-checking calibration-engine bench | at most 0 count | 0 count (tt) | 0 to 0 | met |
| Outputs unknown after reset in Icarus | at most 0 count | 0 count (tt) | 0 to 0 | met |
| Setup slack, slow corner, 5% derate | at least 0 ns | 5.5545 ns (tt) | 5.5545 to 5.5545 | met |
| Hold slack, slow corner, 5% derate | at least 0 ns | 0.7852 ns (tt) | 0.7852 to 0.7852 | met |
| Setup slack, fast corner, 5% derate | at least 0 ns | 8.7559 ns (tt) | 8.7559 to 8.7559 | met |
| Hold slack, fast corner, 5% derate | at least 0 ns | 0.1952 ns (tt) | 0.1952 to 0.1952 | met |
| Routing and antenna violations after detailed routing | at most 0 count | 0 count (tt) | 0 to 0 | met |
| Input-referred noise, rms (.noise estimate) | at most 200 uV | 177.28 uV (tt) | 177.28 to 177.28 | met on the schematic (stretch) |
| Sampling-network SFDR at 4.9 MHz | at least 66 dB | 72.936 dB (tt) | 72.936 to 82.666 | met on the schematic (stretch) |
| Input-referred calibration step from stage-1 conversions of levels 1, 64 and 127, plain and stepped (nominal 32) | at least 31, at most 33 LSB | 31.578 LSB (ss_cold) | 31.578 to 31.99 | met with stage 1 extracted |
| Largest stage-1 residue of those calibration conversions, inside Vref | at most 0.8 V | 0.69784 V (tt) | 0.6895 to 0.69784 | met with stage 1 extracted |
| Over-range points at +-1.0 and +-1.05 FS whose word is not clipped with OVR set | at most 0 count | 0 count (tt) | 0 to 0 | met with stage 1 extracted |
| SFDR of the charge that the stage-1 sampling network holds, 4.69 MHz at -1 dBFS | at least 66 dB | 72.936 dB (tt) | 72.936 to 82.666 | met on the schematic |
| Largest voltage between two terminals of a stage-1 bootstrap device with a terminal on the boosted gate, the top or bottom plate of CB, the control node of XMtop or gate_x, which covers every switch leg, input at +1.05 FS | at most 1.98 V | 2.027 V (ff_hot) | 1.8707 to 2.027 | missed on the schematic |
| Smallest margin of a stage-1 threshold inside its 100 mV of redundancy about the nominal, with mismatch | at least 0 mV | 85 mV (tt sample 8) | 85 to 93 | met on the schematic |
| Input-referred calibration step, with capacitor and device mismatch | at least 31, at most 33 LSB | 31.888 LSB (tt sample 2) | 31.888 to 32 | met with stage 1 extracted |
| Uncalibrated first-stage residue gain, with capacitor and device mismatch | at least 3.2, at most 3.9 V/V | 3.7642 V/V (tt sample 6) | 3.6969 to 3.7642 | met with stage 1 extracted |
| Stage-1 comparator offset with its ladder tap, one sigma (30 mV at 3 sigma in the model) | at most 10 mV | 5.4248 mV (tt, sigma of 8 samples) | 5.4248 to 5.4248 | met on the schematic |
| SNDR of the 10-bit code DOUT[11:2], 4.9 MHz at -1 dBFS, start coefficients | at least 56 dB | 57.654 dB (tt) | 57.654 to 57.654 | met with stage 1 extracted |
| First-stage residue within 0.05% of full scale of its final value, from the amplification edge, input common mode 0.85 and 0.95 V | at most 42 ns | 34.345 ns (ss_cold vincm=0.85) | 17.509 to 34.345 | met with stage 1 extracted |
| First-stage residue within 0.05% of full scale of its final value, from the amplification edge, input common mode 0.85 and 0.95 V, ss at 1.62 V and 125 C | at most 42 ns | 32.27 ns (ss_cold temp=125 vdd=1.62 vincm=0.95) | 30.101 to 32.27 | met with stage 1 extracted |
| Stage-1 output common mode against VCM where stage 2 samples, input common mode 0.85 and 0.95 V | at most 20 mV | 22.538 mV (ss_cold vincm=0.85) | 8.8653 to 22.538 | missed with stage 1 extracted |
| Smallest room of a stage-1 threshold to the edge of its 100 mV redundancy, against a 30 mV 3-sigma comparator offset | at least 30 mV | 77.214 mV (ss_cold vincm=0.95) | 77.214 to 99.862 | met with stage 1 extracted |
| Smallest room of a stage-2 threshold to the edge of its 200 mV redundancy, at the stage-1 output common mode, against a 30 mV 3-sigma comparator offset | at least 30 mV | 163.89 mV (ss_cold vincm=0.85) | 163.89 to 199.9 | met with stage 1 extracted |
| SNDR of the 10-bit code after calibration, 4.9 MHz at -1 dBFS, with mismatch (model) | at least 56 dB | 55.916 dB (ff_hot sample 3) | 55.916 to 57.106 | missed on the model, built from stage 1 extracted and the rest schematic |
| Calibration step on the capacitors that the model's block simulations measure, input-referred (nominal 32) | at least 31, at most 33 LSB | 32.184 LSB (ff_hot) | 32.122 to 32.184 | met on the model, built from stage 1 extracted and the rest schematic |
| Clocks from the calibration start to the end of cal_busy (model) | at most 8200 clocks | 8200 clocks (tt) | 8200 to 8200 | met on the model, built from stage 1 extracted and the rest schematic |
| Largest error of the calibrated stage-1 correction over the residue range, in percent of the ideal (model) | at most 0.5 % | 0.64611 % (ff_hot) | 0.33556 to 0.64611 | missed on the model, built from stage 1 extracted and the rest schematic |
| Stage-1 residue difference of each calibration pair that the engine drives, against the model's prediction | at most 2 % | 0.5063 % (tt) | 0.5063 to 0.5063 | met with stage 1 extracted, against the model |
| Stage-1 residue of each calibration conversion that the engine drives, against the model's prediction | at most 10 mV | 1.014 mV (tt) | 1.014 to 1.014 | met with stage 1 extracted, against the model |

Run P took 315 CPU-minutes (user plus system time of GNU time around `.ci/run`) and 54 minutes of wall
time on 8 cores with nothing else running, against the 190 CPU-minutes that CI may use with the model
and the flow. Run L, on the same circuits before the model's stage-1 fit took conversions of the input,
took 227, and earlier runs took 180 to 290 CPU-minutes (runs H to N), so the figure moves by a third
from run to run on these machines. In run P the conversion deck of the model's block simulations, which
now holds the bootstraps and comparators and converts two inputs and two more calibration levels, took
103 to 127 CPU-seconds in each of the 28 runs that simulate it (model, model_gain and cal_drive); alone
on the machine it took 113 s, against 37 s for the deck before. The rest of the breakdown by testbench
was not recorded. The staircase and wake-up testbenches keep ngspice's trtol at 1 with the logic's
inputs at once, because with the stage-1 tail the staircase stepped back behind the logic with its
inputs 20 ns late. The sine and power-down testbenches keep trtol at 7. The budget stays on the pending
list.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | in | analog input, 1.6 Vpp differential, common mode 0.85 to 0.95 V |
| VREFP, VREFN, VCM | in | 1.3 V, 0.5 V and 0.9 V references from the system, decoupled inside the macro |
| PHI1, PHI2 | in | non-overlapping 10 MHz clock phases; the logic runs on PHI1 |
| PD | in | power-down, active high; swings from VSSA to VDDA and is driven from the VDDA domain (through a level shifter where the controller drives it from its core supply); the logic keeps its coefficients |
| RST_N | in | asynchronous reset of the logic, coefficients back to their start values |
| CAL_START | in | a rising edge starts a foreground calibration |
| VDDA, VSSA | supply | 1.62 to 1.98 V analog supply |
| DOUT[11:0] | out | offset-binary word, 10-bit code in DOUT[11:2], saturating at 0 and 4095 |
| VALID | out | low from reset and PD until the pipeline has woken, and during calibration |
| OVR | out | the word was clipped |
| CAL_BUSY | out | a calibration is pending or running, 8200 clocks |

doc/datasheet.md gives the timing, the calibration sequence and the curves.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, on the kit's devices |
| layout/ | the klayout.db script that draws the stage-1 MDAC (doc/layout.md) |
| benches/ | ngspice testbenches and their post scripts |
| rtl/ | the SystemVerilog logic with the calibration engine (doc/calibration.md) |
| model/ | the real-number pipeline model, its testbench and parameter files (doc/model.md) |
| flow/ | the script and settings that take the logic through the stock OpenROAD flow (doc/flow.md) |
| scripts/ | generators and plotting |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| tests/ | tests of the post scripts and the logic, with their cases |
| doc/ | design notes, the design review and failure notes |

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice 45, Icarus Verilog, KLayout with its Python module, Magic, netgen, the SKY130 PDK under
`PDK_ROOT` and OpenROAD-flow-scripts with its Yosys and OpenROAD under `FLOW_HOME`. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on `signoff/pending`.

The tests and the whole sign-off both work on a fresh clone:

```
make test
make signoff
```

`make layout` draws the stage-1 MDAC into build/layout/brolift_mdac1.gds, which both configurations
check and extract; `make signoff` draws it first. `make sine` converts the 4.9 MHz sine on transistors
at tt and writes its spectrum to doc/plots/adc_sine_spectrum.png. After `make signoff`, `make dc-plot`
and `make settling-plot` draw the staircase error and the stage-1 settling of each corner, and
`python3 scripts/datasheet_table.py build/signoff/brolift/spec/values.csv` writes the results table of
doc/datasheet.md. The table in doc/ comes from run P, the transistor plots from run L, whose figures run P
repeats to the digits of the table, and the model plots from `make model-plots` at commit 4291d58.

Longer runs outside CI, whose results are recorded in doc/:

| Target | Runs | Record |
|---|---|---|
| `make crossings` | the shortest testbench of each block at ss 125 C 1.62 V, ff -40 C 1.62 V, ff 125 C 1.62 V, and tt with high resistors and low capacitors and the reverse | doc/crossings.md |
| `make mismatch` | the stage-1 matching testbenches with 30 mismatch samples at tt | doc/mismatch.md |
| `make staircase-cm` | the DC staircase at ss_cold with the input common mode at 0.85 V | doc/stage1.md |
| `make model-params` | the model's block simulations at tt, ss_cold and ff_hot with the sampling network, into model/params | doc/model_parameters.md |
| `make model-plots` | the model at each corner: 4096-point spectra before and after calibration, the ramp histogram (DNL, INL) and the convergence from start values 5% off | doc/datasheet.md |
| `make flow` | the logic through the stock flow, as the flow testbench runs it | doc/flow.md |
