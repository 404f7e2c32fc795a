# Clock generator leaked 22 uA in power-down

A scratch run of the clock generator alone at ff, 1.98 V, 125 C with PD high and the bench phases running
drew 22 uA from VDDA, twice the specification's power-down limit for the whole macro.

Cause: the final drivers are minimum-length inverters of 20 um PMOS and 10 um NMOS, eight of them and two
comparator-clock drivers. In PD each holds its output at a rail, and the off device of every driver
leaks under the full supply.

Fix: sleep rails. Drivers whose output is low in PD take their PMOS source from a rail behind a high-Vt
header, drivers whose output is high take their NMOS source from a rail behind a footer, and both are cut
in PD. Each output stays on its conducting device, so no switch gate floats. The same scratch run then
draws 1.4 uA, and the phase timing at tt moved by under 20 ps.
