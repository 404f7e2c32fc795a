# Comparator offset of the first sizing

**Seen.** A 40-sample Monte Carlo run at tt_mm (scratch deck, slow input ramp across the
(1.0, 0.8) V threshold) gave an offset sigma of 9.7 mV, so 3 sigma of 29 mV against the 30 mV
target.

**Cause.** The input and reference devices (3/0.45 um) were sized from vth0 mismatch alone,
which underestimates the kit's total mismatch, and the minimum-length latch devices added about
5 mV of their own.

**Fix.** The four input devices are 4/0.6 um and the latch devices 1/0.3 um, with the tail
widened to 12 um to keep the decision near 0.55 ns at 2 mV. The same run then gave 6.1 mV.
