# Bootstrap bottom plate below VSSA at the start of tracking

After the discharge path was reordered, the stress testbench still gave 2.24 V at tt, 2.05 V at ss_cold
and 2.38 V at ff_hot, on XMon (`signoff sim signoff/brolift.toml stress --corner C`, schematic).

Cause: XMbot, the device that holds the bottom plate of CB at VSSA, was driven by onb, so it let go of
the plate one gate before XMon turned XMtop on. XMbin could not take the plate over yet, because its gate
is the switch gate, which was still low. The plate therefore floated while XMtop passed the top-plate
charge into the switch gates, and it followed the top plate down until the drain junctions clamped it,
0.44 to 0.50 V below VSSA. XMon, with its gate at VDDA and its source on the plate, saw VDDA plus the dip.

Fix: XMbot is driven by hold, a NAND of on and gate_x, so it lets go of the plate only once gate_x, and
with it the switch gate, has risen and XMbin conducts. The changes are:

- XMbot is 12 um wide, because it carries the charging current of the switch gates while it holds the
  plate. At 4 um that current alone put the plate 0.1 V below VSSA at ff_hot.
- The PMOS of the NAND on gate_x is weak (0.42/0.5 um), so the NAND trips well below the lowest gate_x.
- XMh5 grounds the stack node of the NAND while onb is high. Left floating, it was kicked 0.26 V below
  VSSA at ss_cold when gate_x fell.
- XMbe (2 um at first, now 4 um) still pulls the plate down on onb at the end of tracking, one gate
  ahead of XMbot. The gate then falls through CB and XMtop while XMg1 pulls gate_x down. Without it XMg2
  saw 2.00 V from drain to source at tt.
- XMg2 is 12 um wide and XMg3 is 1 um long, because at ss_cold gate_x still fell ahead of the gate at
  the end of tracking and at PD entry, and XMg2 saw 2.03 to 2.06 V.

The testbench now runs with Gear integration and a 20 ps step. With the trapezoidal rule and a 0.2 ns
step, node voltages alternated by 20 to 50 mV from one time point to the next on the switching edges,
which is as large as the margins measured here. It saves only the nodes that the post script reads,
and the post script fails when one is missing.

## Results

Schematic figures of `signoff sim signoff/brolift.toml stress --corner C`, with the testbench as it
stands. The earlier cell gave the first column on the same testbench.

| Corner | Earlier cell (V) | max_device_v (V) | Worst pumped device | logic_max_v (V) | Bottom plate, lowest (mV) |
|---|---|---|---|---|---|
| tt | 2.286 (XMon) | 1.871 | XMh4, hold against VDDA | 1.871 | -23 |
| ss_cold | 2.110 (XMon) | 1.972 | XMg2 at the end of tracking | 1.756 | -21 |
| ff_hot | 2.447 (XMon) | 2.027 | XMh4, hold against VDDA | 2.029 | -41 |

The bottom plate was 440 to 500 mV below VSSA with the earlier cell.

The boosted gate now rises more slowly, because XMbin lifts the plate only after the NAND trips, and
the wider XMg2 loads the gate. From p1 crossing half of VDDA to 90% of the final gate
voltage, at +1.05 FS, it takes 0.84 ns at tt, 1.76 ns at ss_cold and 0.66 ns at ff_hot, against 0.68,
1.06 and 0.54 ns before. The boosted Vgs is 30 to 40 mV lower (1.59 V against 1.63 V at tt). The
tracking phase lasts about 47 ns.

## Open at ff_hot

At ff_hot VDDA is 1.98 V itself. Most devices of the pump hold the whole supply in steady state (gate
against top plate, gate_x and the bottom plate against the logic nodes), so they have no margin left
against the limit. Each switching edge couples 20 to 50 mV onto a node that a conducting device holds
at a rail, and that carries them over. The largest is hold, 47 mV below VSSA while XMh4 has VDDA on its
source. The bottom plate itself stays within 41 mV of VSSA.
