# Noise testbench ties lost to switch leakage

The first noise deck tied the stage-1 summing nodes and the CMFB control node to their levels through
100 Gohm and searched the control source by secant steps. At tt (signoff sim noise, schematic) the search
diverged into an operating point that needed source stepping, and a sweep of the control source showed
the summing nodes 55 mV under vsum and the control node nowhere near its source.

Cause: the off low-Vt switches and the drain junctions on those nodes leak picoamperes to nanoamperes, which
against 100 Gohm moves a node by tenths of a volt. The output common mode also rails for most control
levels, so a secant step from two railed points runs off.

Fix: the summing nodes are tied through 100 Mohm, which keeps them within 5 mV of vsum at ff and 125 C,
and the control nodes through 1 Mohm, which only carries common mode. The control sources are found by
bisection between the rails. The summing-node ties corner near 1 kHz, so the integration starts at
100 kHz, where they add under 8 uV at the input. With 1 Gohm ties the ff_hot run still failed, since the
control node sat at 1.7 V whatever its source did.
