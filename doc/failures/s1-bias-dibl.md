# Stage-1 amplifier current set by Vds, not by IB

In the first amplifier the pair and the CMFB reference were plain mirrors of diodes at L = 0.15 um. The
operating point of the amplifier at tt put the NMOS cascode gate 0.5 V too high, and the stage1 testbench at
ff_hot gave a gain of 2.89 against 3.2 to 3.9.

Cause: the 0.15 um low-Vt devices change their current by about 2.5 times between the Vds of a diode (0.6 V)
and the Vds of a copy under a cascode (1.0 V). Every mirror ratio was wrong, the cascode bias derived from
them was too high, and at 125 C the input devices left saturation.

Fix: every NMOS copy of the bias diode sits under a cascode, and the diode itself is a resistor-biased cascode
stack (IB through 27 kohm), so its drain is where the drain of the input device is. The same measure on the
PMOS side failed at ff, 125 C, 1.62 V, because a low-Vt PMOS there has only 0.23 V of Vsg and no room for a
cascode under the replica's own gate. The PMOS replica is a plain diode, whose current error only moves the
output common mode by a few mV under the CMFB.
