# Stage-1 leakage in power-down

Held in power-down at ff, 1.98 V and 125 C (a transient of the loops deck with PD and PRESET high and the
clocks low), the stage-1 blocks drew 30 uA from VDDA: 17 uA in the amplifier, 10 uA in the switch cell and
2.4 uA in the bootstraps, against a 10 uA limit for the whole macro.

Cause: the low-Vt PMOS loads of the amplifier have a threshold near 0.04 V at ff and 125 C, so with their
gates at VDDA they still pass 16 uA into the outputs, which PRESET holds at VCM. The switch cell's
minimum-length logic leaked about 30 nA a gate.

Fix: a regular-Vt PMOS header (200/0.15 um, about 10 mV drop in use) feeds the loads and the PMOS replicas
and opens in PD. All stage-1 control logic uses L = 0.25 um. The same run then gave 3.4 uA, 0.01 uA and
1.9 uA. Tying the outputs to VDDA in PD instead was tried and only moved the leakage into the low-Vt PMOS of
the CF reset gate.
