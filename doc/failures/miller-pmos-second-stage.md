# Miller amplifier with a PMOS second stage

**Seen.** The first Miller amplifier had an NMOS input pair at VCM, a diode and cross-coupled
PMOS load, and a PMOS common-source second stage. In its stage-2 feedback network (scratch
Tian-method deck with ideal capacitors, tt) the loop reached 51 MHz with a phase margin of
44 degrees, and shortening the PMOS to recover the second pole cut A0 from 62.8 dB to 52.8 dB.

**Cause.** The PMOS second stage ran at gm/Id near 8 with 114 fF of gate on the first-stage
output, which put the second pole near 42 MHz. Rz had almost no effect because the pole, not
the zero, set the margin.

**Fix.** The stages were swapped: a low-Vt PMOS input pair with a strongly inverted NMOS diode
and cross-coupled load, and an NMOS common-source second stage with a PMOS source controlled by
the CMFB. The summing node is then held at its own reference vsum, one input Vsg and one IB*R
drop below VDDA. The same deck then gave 71 degrees at 40 MHz with A0 of 64 dB.
