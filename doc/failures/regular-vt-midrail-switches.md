# Regular-Vt transmission gates at mid-rail

**Seen.** loops_back at ss_cold gave a differential phase margin of 20.8 degrees and a loop
bandwidth of 12.6 MHz for stage 2, against 63 degrees at tt. The amplifier alone was fine
(about 90 degrees at 10 MHz). The feedback factor fell from 0.39 at 1 MHz to 0.18 at 10 MHz.

**Cause.** The flip-around switch in series with Cf was a regular-Vt transmission gate (1/2 um).
At 0.9 V, 1.62 V and -40 C both of its devices are below threshold, and a DC sweep gave 740 kohm,
which put a pole near 2 MHz in the feedback path. The same holds for the sampling, VCM DAC,
output-short, preset and CMFB switches.

**Fix.** Every switch that passes a mid-rail level uses nfet_01v8_lvt and pfet_01v8_lvt. The
array switches are 4/8 um (about 3 kohm at mid-rail at ss, 1.62 V, -40 C), and the CMFB switches
have equal NMOS and PMOS gate area so that their charge injection cancels. Stage 2 then had
77 degrees at ss_cold.
