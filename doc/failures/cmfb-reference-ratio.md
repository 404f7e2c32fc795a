# CMFB reference taken from IB

**Seen.** loops_back at ff_hot stopped at its operating-point check: the output common mode of
every stage sat at 0.97 V instead of 0.90 V.

**Cause.** The switched-capacitor CMFB holds cmo - v(ref) = Vout,cm - VCM, so any difference
between the source gate voltage that carries the second-stage current and the reference shows up
one for one in the output common mode. The reference was an IB mirror, while the second-stage
current is a ratio of the L = 2 um diode load to the L = 1 um common-source device, which drifts
with the corner.

**Fix.** The reference vbq is now made by a sixth of the common-source device, driven from the
first-stage output, into a sixth of the PMOS source. It carries exactly the second-stage current
density, so the CMFB needs no correction. The tail stays on the IB reference, since taking it
from vbq would close a positive loop through the first stage.
