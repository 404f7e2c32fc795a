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
