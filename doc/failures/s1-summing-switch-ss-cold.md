# Stage-1 summing-node switches at ss_cold

**Seen.** The whole converter at ss_cold, with the extracted stage 1 and the start coefficients, converted
the 4.9 MHz sine at -1 dBFS with 46.1 dB SNDR and 47.1 dB SFDR, while the sampler testbench reported 72.75
dB SFDR there (run H, schematic). That sine run is the adc_sine deck at ss_cold (`signoff sim
signoff/brolift.toml adc_sine --corner ss_cold`) with `set xtrtol=7` taken out of a copy; it still logged
127 time reversals between ngspice and Icarus, so signoff voided it, its words may each be a few codes
off, and the figures are the post script's reading of its codes.txt. The sampler testbench built the
switch cell from its schematic, where each summing-node switch (XMsump, XMsumn) was one 8 um low-Vt
device, while the layout drew each as four 2 um fingers. With the schematic netlisting those four fingers,
the sampler testbench gave 61.37 dB at ss_cold (schematic, `signoff sim signoff/brolift.toml sampler
--corner ss_cold`, the cells of commit 15f86de with only that netlist change, which draws the same GDS).
It shows the fault, though less of it than the whole converter does; the difference was not traced.

**Cause.** Since XMbias became regular-Vt, vsum sits at 0.78 V at ss_cold, and the switches see 1.62 V on
their gates, about 0.2 V of overdrive. The kit bins a 2 um finger apart from an 8 um device: at that
operating point four 2 um fingers have 1.66 kohm and one 8 um device 0.98 kohm, and the four fingers'
resistance goes from 0.86 to 4.0 kohm as the top plate moves from 0.74 to 0.82 V (DC runs of the kit's ss
models at -40 C). While the bottom plates track the input, the sampling current flows through that
resistance, the top plates leave vsum by tens of mV, and the resistance changes with them, so the charge
taken when p1e falls carries a third-order error that calibration does not remove.

**Fix.** Each switch is four 4 um fingers, 16 um (0.61 kohm at the same point), netlisted as the fingers
the layout draws, and the inverter that drives them is 2 um where it was 0.5 um. The layout script draws a
device netlisted as fingers as one device of that many fingers.

| Switches, driver NMOS/PMOS (um) | Sampler SFDR, ss_cold | Residue settling, tt |
|---|---|---|
| 4 x 2 um, 0.5/1 (as drawn before) | 61.37 dB | 23.43 ns |
| 6 x 4 um, 2/4 | 77.67 dB | 26.78 ns (35.97 at ss_cold, 19.56 at ff_hot) |
| 6 x 4 um, 0.5/1 | not run | 26.77 ns |
| 8 x 4 um, 2/4 | 76.64 dB | not run |
| 4 x 4 um, 2/4 | 79.34 dB | 25.36 ns |
| 3 x 4 um, 2/1 | 77.78 dB | 24.38 ns |
| 4 x 3 um, 2/1 | 70.89 dB | 24.41 ns |
| 4 x 4 um, 2/1 (chosen) | 82.67 dB (72.94 at tt, 77.37 at ff_hot) | 25.31 ns (34.44 at ss_cold, 18.14 at ff_hot) |

Each figure is one `signoff sim signoff/brolift.toml sampler` or `stage1` run at the named corner, the
sampler runs on the schematic and the stage1 runs on the extracted block. Wider switches cost settling
because they kick vsum, which is also the gate of the tail, when they open. In the stage-1 deck at tt
(extracted) the 24 um switches pulled vsum down by 46 mV at the p1e edge, against 19 mV for four 2 um
fingers, and vsum took about 10 ns to return. At 16 um the residue settles 1.9 ns later than before at tt
and 1.7 ns later at ss_cold, inside the 42 ns. The larger charge of the open switches also lowers the
summing nodes in the hold by a few mV, and the stage-1 output common mode at ss_cold with a 0.85 V input
moved from 21.06 to 22.54 mV (s1_cm at ss_cold, extracted), a row that was already missed there; at tt and
ff_hot it stays within 14.5 and 17.5 mV. Run L (`.ci/run` at 13e5ed7) gave the same figures.

The model's agreement with the transistors on the stage-1 gain moved from 0.38% to 0.53% at tt, past its
0.5%, and from 1.05% to 0.80% at ss_cold (model_gain in run L, model against extracted stage 1). The
stage-1 gain at tt fell from 3.720 to 3.718 (stage1 testbench) with the larger summing-node capacitance,
and the model's fitted a0 rose from 79.4 to 81.0 (`make model-params`), which raised the model's gain from
3.733 to 3.737. In `signoff sim` runs of model_gain at tt, three 4 um fingers gave 0.499% and four 3 um
fingers 0.554%, so the figure sits at the limit with any of these switches and follows the stage-1 fit of
the model more than the circuit. Four 4 um fingers were kept for their margin in the sampler testbench,
which reads less distortion than the whole converter shows. The row stays on the pending list.

The same copy of the adc_sine deck at ss_cold with the chosen switches gave 55.8 dB SNDR, 54.8 dB for the
10-bit code and 61.6 dB SFDR at the start coefficients (again voided by time reversals, read by the post
script), where the model with the new ss_cold parameter file gives 55.9 dB at the start coefficients and
58.4 dB after calibration (`make model-record`).

The sampling_network_sfdr row of the project now holds the sampler testbench to 66 dB at every corner.
