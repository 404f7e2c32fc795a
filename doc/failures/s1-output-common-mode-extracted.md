# Stage-1 output common mode at ff_hot on the extracted MDAC

With the stage-1 MDAC simulated as its extraction, the s1_cm testbench gives an output common-mode error of
40.4 mV at ff_hot with the input common mode at 0.95 V, against the 20 mV of the row
(`signoff sim signoff/brolift.toml s1_cm --corner ff_hot --at vincm=0.95`, commit 27a0aa8). Conversions 4 to 9
read 36.8, 40.4, 38.5, 28.4, 36.8 and 37.3 mV, so the loop settles there rather than at VCM. The same deck on
the schematic MDAC gives 19.1 mV (a copy of the configuration without the layout key), and the extraction
gives 6.2 mV at ff_hot and 0.85 V, 19.5 mV at ss_cold and 0.95 V, 13.6 mV at tt and 0.85 V, and in
run D of `.ci/run` also 23.1 mV at ss_cold and 0.85 V, the second case over the limit.

Cause: the loop that sets the CMFB reference multiplies its amplifier's offset by about 2.9, and at ff_hot
with a high input common mode it already drives vref to 0.14 V under VDDA, where the mirror device XMep2
leaves saturation and the amplifier's offset rises steeply (+7.4 mV there, +20 mV at 0.10 V under VDDA, DC
sweep of the amplifier alone). The extracted wiring moves the operating point further up that slope. The
design review of the stage-1 change had found the 1.35 mV of margin that this case had on the schematic.

Where the reference sits: a copy of the s1_cm deck that also reads the reference vref and the replica
diode's gate vrd at the end of the run (extracted MDAC, commit 339035a) gives vref 108 mV under VDDA and
125 mV above vrd at ff_hot and 0.95 V, 736 mV under VDDA and 141 mV below vrd at ss_cold and 0.85 V, and
24 mV below vrd at tt and 0.9 V. The loop therefore has to move the load bias by the current of a factor of
about 16 at ff_hot, and the mirror of its amplifier then works with 0.11 V across it.

Attempt 2, the amplifier's tail gated by the charge phase (an NMOS switch in series with XMet, driven by
chg, put into a copy of the extracted netlist): 70.3 mV at ff_hot and 0.95 V, worse. Conversions 3 to 9
read 24 to 70 mV. Each turn-on of the tail recharges the mirror's gate through the reference, as the
schematic study recorded in the note on the stage-1 output common mode had found, and the extraction does
not change that.

Attempt 3, the loop amplifier setting the replica's current (put into a copy of the extracted netlist):
the amplifier's output drove the gate of the replica's 12 um sink, with 1 pF on that gate and PRESET tying it
to vsum, and the reference became the replica diode's gate, so the amplifier's output no longer had to come
near VDDA. It gave 154 mV at ff_hot and 0.95 V and 134 mV at ss_cold and 0.85 V. At ff_hot the sink needs
about a sixteenth of its PRESET current, so its gate must sit below vsum, while the output of an NMOS-input
amplifier cannot fall below its tail node, about 0.55 V there. At ss_cold the error swung between -134 and
+134 mV from one conversion to the next, because the loop gain per conversion rose above 2.

Cause of all three: the load bias that the output common mode asks for moves by a factor of about 16 in
current density from the replica's between corners, because the 0.35 um low-Vt loads carry the current at a
Vsd far from the diode's own, and any amplifier that closes the loop runs out of headroom at one end of that
range. The row stands on the pending list as out of reach in this amplifier with its best figure, 40.4 mV
(run D). The next step is in the amplifier itself: longer loads, whose current depends less on Vsd, so that
a replica predicts them, which moves the stack's headroom at ss_cold and needs the drawn amplifier redone.
