# Bootstrap hold NAND with its stack reordered

The third attempt at the device-voltage row at ff_hot. With the cell of commit 50c60be the stress
testbench gives 2.027 V at ff_hot on XMh4, from hold, the NAND output that drives XMbot, dipping 47 mV
below VSSA while XMh4 has VDDA (1.98 V) on its source (`signoff sim signoff/brolift.toml stress --corner
ff_hot`, schematic). The dip comes at the end of tracking, when on falls in about 0.2 ns and XMh1, whose
drain was hold, turns off. Its channel charge, about 4 fC for 2 x 0.15 um at 1.5 V of overdrive, splits
between hold and the stack node, and half of it on the 20 fF of XMbot's gate is about 0.1 V before XMh3
takes hold up.

Attempt: XMh2 (gate_x) was put on top of the stack with its drain on hold, and XMh1 (on) below it from
the stack node to VSSA, so that the charge of XMh1 would land on the stack node, which XMh5 grounds.

Result: worse, 2.069 V at ff_hot on XMbot from drain to gate (`signoff sim signoff/brolift.toml stress
--corner ff_hot`, on a copy of the tree with only this change). XMh2 still conducts when on falls, so the
stack node is not isolated from hold, and hold, now released through two devices whose gates both move,
overshoots VDDA by 89 mV while the bottom plate sits at VSSA. The next devices were XMh4 at 2.044 V, XMg1
at 2.014 V and XMon at 2.013 V. The change was not kept.

## Why the row is out of reach at ff_hot

At ff_hot VDDA is 1.98 V, the row's limit itself. Every device of the pump that has one terminal on a
node the logic drives and another on a rail or on a node held at a rail (XMh4, XMbot, XMbe, XMon, XMg1,
XMchg, XMg2) carries the whole supply in steady state, so any overshoot of a logic node beyond a rail
carries it over the limit. A CMOS gate's output is kicked beyond its rail by its input edge through the
gate-drain capacitance of its own devices and by the channel charge of the device that turns off, so
the overshoot can be made smaller but not zero. The figures across the three attempts, at ff_hot, are
2.447 V (first cell), 2.027 V (second attempt, the cell as it stands) and 2.069 V (this attempt), with
1.871 V at tt and 1.972 V at ss_cold. The list of devices over 1.98 V at ff_hot after the second attempt
runs from 2.027 V down to 2.003 V over seven devices of each bootstrap (XMh4, XMon, XMg1, XMbe, XMbot,
XMchg and XMg2).
