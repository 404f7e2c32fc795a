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

Fix: none yet. The loop needs its integration stopped in the sharing phase, where the amplifier sees VCM on
both inputs and integrates its offset unopposed, or an autozeroed amplifier, so that the offset reaches the
output once and with room for the pair's mismatch. The row stands on the pending list with this figure.
