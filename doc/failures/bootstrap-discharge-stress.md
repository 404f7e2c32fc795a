# Bootstrap discharge path overstressed

The stress testbench, with the input at +1.05 FS, gave a largest voltage between two terminals of a
bootstrap device of 2.98 V at tt, 2.83 V at ss_cold and 3.11 V at ff_hot, against 1.98 V for the kit's
1.8 V devices (`signoff sim signoff/brolift.toml stress --corner C` on the earlier cell, schematic).

Cause: the clocked discharge device XMg1 sat on the boosted gate, with the VDDA-gated XMg2 below it.
While the switch tracked, XMg1 had the whole boost, vin + VDDA, from drain to gate and to source, and the
power-down device XMg3, in parallel with it, had the same from gate to source. At the end of tracking
XMg1 also passed the boosted gate onto gate_x before XMg2 could pull it down, which put 2.9 V across XMg2.

Fix: XMg2, with its gate at VDDA, now takes the boosted gate on its drain, and XMg1 and XMg3 sit below
it from gate_x to VSSA, as in the usual bootstrapped switch. gate_x then stays one threshold below VDDA.
XMg2 is three times as wide as XMg1 (6 um against 2 um), because at 2 um gate_x fell ahead of the gate at
turn-off and XMg2 still saw 2.17 V from drain to source at tt. At 6 um that transient is 1.94 V at tt.

After the fix the largest figure was 2.24 V at tt and 2.38 V at ff_hot, on XMon, from a dip of the bottom
plate of CB below VSSA at the start of tracking. The failure note on that dip gives its cause and fix.
With that fix XMg2 is 12 um wide against 2 um for XMg1, and XMg3 is 1 um long, because at ss_cold gate_x
still fell ahead of the gate at the end of tracking and at PD entry, and XMg2 saw up to 2.06 V.
