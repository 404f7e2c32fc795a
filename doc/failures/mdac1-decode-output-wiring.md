# Stage-1 settling slowed by the wiring of the decode outputs

**Seen.** The stage1 bench on the first extraction of the drawn stage-1 MDAC (`signoff sim
signoff/mdac1.toml stage1 --corner ss_cold`) settled in 39.4 ns, against 26.0 ns on the schematic and a
limit of 42 ns. The same deck run in plain ngspice without the extracted wiring of en, enb, the h
inputs, sumb and rsta settled in 25.8 ns.

**Cause.** Each stripe of the switch cell stacked its NMOS devices below its PMOS devices, so the NAND
and NOR inputs of every DAC slice sat low, and in each of the eleven slices the met2 tracks of en and
enb ran nearly the whole height of the stripe up to their rails. Each carried about 230 fF of wire, with
en and enb on adjacent rails, and the decode cell drives them with a NAND and an inverter of 1 um
devices. The plate drivers switched late, and the residue settled later from the amplification edge.

**Fix.** The devices gated by the decode outputs now sit at the top of each stripe, the NMOS among them
above the PMOS group. The tracks moved from 0.42 to 0.56 um apart, and vrefn runs between the en and enb
rails. en and enb carry 124 and 106 fF, and the bench settles in 29.7 ns at ss_cold. The rest of the
difference to the schematic is still the wiring of the decode outputs (25.8 ns without it).
