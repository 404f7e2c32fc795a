# Stage-1 amplifier schematic against its drawn fingers

**Seen.** In PRESET at ss_cold the extracted stage-1 MDAC put the PMOS cascode bias vbp at 0.815 V and
the replica diode vrd at 0.981 V, where the schematic gives 0.643 V and 0.934 V (the s1_cm deck of
run H with a constant input, read at 95 ns). The reference loop therefore starts 70 mV from its final
value on the extracted block and 11 mV on the schematic.

**Cause.** The schematic netlists several devices of brolift_s1_ota as one wide finger, and the layout
draws them as narrower fingers, which LVS merges. The kit's models are binned by finger width, and at
ss_cold, -40 C, single devices at their operating point gave:

| Device | Schematic | As drawn | Drawn current against the schematic |
|---|---|---|---|
| XMsinkr, XMsinkp, nfet_01v8 | 6 um | two 3 um fingers | -28% (Vgs 0.782 V, Vds 0.25 V) |
| XMsinkrc, XMsinkpc, nfet_01v8_lvt | 7.2 um | two 3.6 um fingers | -31% (Vgs 0.6 V) |
| XM3, XM4, nfet_01v8_lvt | 36 um | eight 4.5 um fingers | -18% (Vgs 0.6 V) |
| XM1, XM2, nfet_01v8_lvt | 60 um | twelve 5 um fingers | -10% (Vgs 0.55 V) |
| tail units, XMref, XMpb, loads | 17.5, 10, 20, 100 um | 8.75, 5, 10, 10 um fingers | within 3% |

An instance parameter nf does not stand in for the fingers in these models: a 6 um device with nf=2 gave
a tenth of the current of two 3 um devices.

**Fix.** Not made yet. The sign-off rows of the stage-1 MDAC (settling, gain, calibration step, output
common mode, wake-up) run on the extraction and are not affected. The loops, noise and sampler
testbenches build stage 1 from the schematic, so their figures hold for the schematic's currents. The
schematic should list each drawn finger group as its own device, as the tail does, and those three
testbenches then be rerun. The fault stays open on the pending list.
