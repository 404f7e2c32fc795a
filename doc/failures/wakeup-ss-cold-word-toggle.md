# Wake-up word toggling at ss_cold

The wakeup testbench at ss_cold failed its post script in `.ci/run` on commit 20bbcbc: the first word
with VALID high, 2300 at 2048.3 ns, was 1.25 LSB from the settled word 2295. tt and ff_hot gave 1.848 us.

The word never settles there. From before VALID rises to the end of the run it toggles between 2295 and
2300 in runs of one to seven conversions, so no later word would have served either. The DC input
(+0.12 Vref) lies on a decision of the back end at ss_cold, where one step of the back end is
2^-7 Vref / G1, 4.3 units of the 12-bit word. The stage-1 CMFB reference loop keeps wandering by about
15 mV of output common mode at ss_cold, and that moves the residue across the decision.

An earlier state of the tail (XMref at 20 um, the integration current from one 1.2 um device and the
start coefficients of the tail-less amplifier, eta1 = 0.26624) gave 1.848 us at ss_cold in `signoff sim
signoff/brolift.toml wakeup --corner ss_cold`, while its word toggled between 2298 and 2302 to the end of
the run. That step rounded to 4 units, one 10-bit LSB, so the post script passed it. The present start
coefficients (eta1 = 0.26896) move the rounding, and the same step reads 5 units. The codes of the
tail-less converter's runs were not kept, so whether it toggled too is not known.

Not mended. The row stands on the pending list as missed at ss_cold. The cause is the wander of the
reference loop at ss_cold, and the measurement's
tolerance of one 10-bit LSB lies below one step of the back end (1.076 LSB), so a DC input on a back-end
decision fails it whenever the step rounds to 5 units.

## Second record: the reference loop's ring and offset

The 10-bit code DOUT[11:2] toggles between 573 and 575 here (574 is one of the missing codes), so a
tolerance set on the 10-bit code would fail the same way.

A DC run of the s1_cm testbench deck of run H (extracted stage-1 MDAC, stage 2 as its load, ss_cold,
constant input +96 mV differential about 0.9 V, PRESET for the first period, 20 conversions) shows the
wander. The output common mode where stage 2 samples reads -166.3 mV at the first conversion, +13.3 at the
fifth, +20.3 at the sixth, -16.8 at the tenth and -7.9 at the fourteenth, and settles at -9.9 mV. The
residue moves with it, -379.5 mV at the sixth conversion and -381.2 at the tenth, and settles at
-380.88 mV within 0.03 mV from the sixteenth. In the wake-up run the word still changed about twenty
conversions after PRESET, where the residue moves by less than 0.1 mV, so this input lies within about
0.1 mV of the residue from a back-end decision.

**Cause.** Two things.
- The start value. The replica's sink is drawn as two 3 um fingers, which at ss_cold carry 72% of the
  current of the single 6 um device of the schematic, because the kit bins them apart (the PMOS cascode
  bias shows it too: vbp 0.815 V extracted against 0.643 V on the schematic). The extracted reference
  therefore starts 70 mV above its final value at ss_cold (0.982 against 0.9125 V), against 11 mV on the
  schematic, and the output common mode starts 166 mV low.
- The loop is not first order. Fitted over the conversions of that run, the update of the reference is
  0.23 e(k) + 0.10 e(k-1) + 3.3 mV, where e is the held common-mode error. The held value carries 23% of
  its previous value, because the hold capacitor (0.2 pF) tracks the middle of the 400 kohm output
  resistor with a time constant near 20 ns through a 48 ns phase. The loop rings with a period of about
  eight conversions and decays by about 0.7 a conversion. The constant term is what the reference gains
  outside the integration, from the glitches of the amplifier's input at the phase edges and from the
  load gates rejoining it at the start of the charge phase, and it leaves the output common mode 9.9 mV
  low.

**Attempts, on the extracted netlist of run H edited in place, the same DC run at ss_cold.** Output
common mode at the twentieth conversion, and the ring:

| Change | Settled output common mode | Ring |
|---|---|---|
| none | -9.9 mV | +20.3 / -16.8 mV at conversions 6 and 10 |
| a second hold capacitor and switches sampling VCM for the amplifier's other input | -10.5 mV | the same |
| hold capacitor 50 fF | -23.4 mV | none, -23.4 mV at conversion 5 |
| both of the above | -25.8 mV | none, slower: -35.4 mV at conversion 5 |
| both, and Cref 0.5 pF | -25.6 mV | about 1 mV after conversion 6 |
| both, and twice the integration current | -22.6 mV | +9.3 / -29.4 mV at conversions 4 and 7 |
| hold opened by the early phase of p2 (where stage 2 samples) | -13.9 mV | the same as none |
| that, and a 100 fF hold capacitor | -20.8 mV | about 2 mV after conversion 6 |
| that, a second hold capacitor for VCM and 50 or 100 fF | -31.2 / -20.8 mV | small |

Every change that removes the ring moves the settled output common mode 11 to 21 mV further from VCM,
past the 20 mV of the output common-mode row, so none was taken into the circuit. Opening the
hold earlier did not reduce the offset, so the offset is not the late sampling instant. Not mended: the
row stays on the pending list with its second record. A fix needs the loop's offset removed at its source
(the switch charge on the hold capacitor, the amplifier input and the reference) before the hold
capacitor can be made small, and a replica that tracks the drawn sink.
