# Bias start-up read late at ss_cold

The bias bench printed a start of 2.7 us after the 0.1 us ramp at ss_cold (`signoff sim signoff/brolift.toml bias
--corner ss_cold`), while every node voltage of the beta multiplier was flat from 1.4 us on.

Cause: the ammeter current in series with the mirror output rang around its true value under the
trapezoidal rule, by up to 8% from step to step, so the last excursion outside the 5% band came late.

Fix: the bench integrates with Gear's method. The same run then reads 0.07 us, and the current matches the
operating-point value to four digits.
