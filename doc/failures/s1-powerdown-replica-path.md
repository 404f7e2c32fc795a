# Stage-1 leakage through the PMOS replicas

After the regular-Vt header was added, the stage-1 amplifier still drew 3.4 uA and the two bootstraps
1.9 uA from VDDA in power-down at ff, 1.98 V and 125 C (the power-down scratch deck built from the loops
testbench, PD and PRESET high, clocks low, schematic). The budget is 0.5 uA a block.

Cause: the replica diodes XMref and XMpb shared the header's output vh with the loads. In PD their gates
and drains are pulled to VDDA, so each low-Vt replica conducted from VDDA into vh at zero Vsg (1.6 uA and
1.3 uA), and the loads passed it on into the outputs, which PRESET holds at VCM. The header itself, a
200/0.15 um regular-Vt PMOS, leaked 0.47 uA. In the bootstraps the 4/0.15 um switch XMtop holds the
charged top plate off the gate node in PD and leaked 0.6 uA, and the 2/0.15 um inverter PMOS 0.38 uA.
The regular-Vt PMOS off current at 125 C falls from 224 nA/um at L = 0.15 um to 0.04 nA/um at 0.25 um,
while its on current falls by a third.

Fix: the replicas get their own header (60/0.25 um), so in PD their source node rises to VDDA and
nothing flows. The load header became 300/0.25 um, the same 10 mV drop as before. XMtop became
6/0.25 um and the bootstrap's inverter PMOS 3/0.25 um. The same deck then gave 0.010 uA for the
amplifier and 0.0009 uA for the two bootstraps (operating point, schematic).
