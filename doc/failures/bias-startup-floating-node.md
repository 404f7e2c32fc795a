# Bias start-up pull-up with a floating middle node

The weak pull-up of the start-up circuit was two 0.42/8 um PMOS devices in series, both with their gates
on PD. In power-down the node between them floated with a few femtofarads on it. When PD fell, the kit's
models formed both channels at once and took their charge from that node, which went to -33.7 V at
ff_hot for about 3 ns (a scratch transient of brolift_bias with its PD edge of 0.5 ns, schematic). The
value is not physical, but it pulled sx to -0.34 V and delayed the start pulse by about 26 ns.

Fix: one 0.42/16 um device, which keeps the standing current near 0.1 uA and has no inner node. The bias
testbench then gave start times of 0.058 us at tt, 0.076 us at ss_cold and 0.172 us at ff_hot
(`signoff sim signoff/brolift.toml bias --corner C`, schematic), against 0.07 to 0.17 us before.
