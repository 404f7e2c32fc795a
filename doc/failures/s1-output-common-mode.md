# Stage-1 output common mode off by up to 150 mV

**Seen.** The tail-less stage-1 amplifier put its output common mode at about 0.842 V at ss_cold and
0.99 V at ff_hot, and with the input common mode 30 mV low it fell to about 0.785 V at ss_cold. That
moved the stage-2 high threshold from 0.20 V to 0.29 V, and to 0.41 V in the second case, past the
0.4 V that the stage-2 redundancy covers. No bench moved the input common mode.

**Cause.** The switched-capacitor CMFB only copies the output common-mode error onto the load gates,
scaled by its capacitor share, so the output common mode is right only when the reference is exactly
the load bias. The reference came from a diode replica, whose Vsd is its Vsg (0.62 V at ss_cold, 0.22 V
at ff_hot) while the loads run at 0.18 V and 0.35 V, and the 0.35 um low-Vt devices change their current
strongly with Vds. The pair has no tail, so the input common mode, which reaches the summing nodes
through CS in p2, moves the pair current by tens of percent as well.

**Fix.** A slow loop now sets the CMFB reference. The 400 kohm resistor across the outputs is split in
two, and a small capacitor tracks its middle through the amplify phase and holds the value where stage 2
samples. In the next sampling phase an amplifier integrates that value against VCM onto 1 pF and the load
gates, so the loop stops when the output common mode at the end of the amplify phase is VCM. PRESET starts
the reference from the replica diode. Three earlier versions failed. Integrating the live common mode
through the whole period took in the sampling phase, where the outputs fight the reset switches 25 mV
off VCM. Integrating it through the amplify phase alone nulled its average, which missed the end value by
16 mV at ss_cold. Gating the amplifier's tail sank charge from the reference at each turn-on, and an
output mirror on the replica header left saturation at ff_hot, where the reference lies 0.15 V under VDDA.
The new s1_cm bench checks the output common mode and the stage-1 and stage-2 thresholds at input common
modes of 0.85 and 0.95 V at every corner.
