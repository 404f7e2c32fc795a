# Comparator with a NAND latch on the StrongARM outputs

**Seen.** In the scratch comparator deck at tt (2 mV overdrive alternating each period) the
comparator gave the same decision every period, whatever the sign of the input.

**Cause.** The NAND SR latch hung straight on the precharged outputs. The gate capacitance of a
NAND input depends on the state of the other input through the series NMOS, so the two StrongARM
outputs saw loads that differed with the held decision. That imbalance acted as an offset much
larger than 2 mV, with hysteresis.

**Fix.** Each StrongARM output drives one inverter, whose load does not depend on the held state
because both inverters sit at the same state during reset. The inverters set and reset a NOR
latch. The inverter threshold is skewed low so that the common-mode dip before regeneration does
not reach the latch.
