# Stage-1 MDAC layout

The stage-1 MDAC is drawn by one klayout.db script, layout/mdac1.py, on the kit's layers and with no kit
PCell. `make layout` writes build/layout/brolift_mdac1.gds. The top cell brolift_mdac1 places the two arrays,
the switch cell and the amplifier, each a cell named as its subcircuit, so every cell is checked alone
against its own schematic and the whole against the netlist that `make netlists` writes.

![Stage-1 MDAC layout](plots/mdac1_layout.png)

The plot is made by `python3 scripts/plot_layout.py build/layout/brolift_mdac1.gds doc/plots/mdac1_layout.png`.

## Floorplan

The p array sits left of the switch cell and the n array, its mirror image, on the right. Both arrays have
their bottom-plate buses along their lower edge, at the heights of the bus lines that run under the switch
cell, so each bus continues straight into its line. A line is cut at the slice that drives it: its left
part belongs to the p side and its right part to the n side. The amplifier sits above the switch cell,
turned by 90 degrees so that its array side faces down, with its inputs over the middle of the switch cell.

| Cell | Size (um) | Contents |
|---|---|---|
| brolift_s1_array | 57.6 x 58.8 | 164 units and 60 dummies on a 3.7 um pitch, 14 bottom-plate buses below |
| brolift_s1_switch | 141.1 x 79.7 | 14 stripes of devices with their track channels, bus lines below, rails and pins above |
| brolift_s1_ota | 85.1 x 128.1 | the amplifier, its bias, CMFB and reference loop |

## Arrays

The 164 units fill a field of 12 rows and 14 columns with its four corners cut, inside a ring of dummy
units. The corners and the ring are dummies with both plates on vssa. Columns 7 to 13 repeat columns 6 to 0
turned by 180 degrees about the centre of the field, so every net's centroid lies at the centre, and the
single c1 and c0 units sit next to the centre as a pair.

| Columns | Units |
|---|---|
| 0 and 13 | b1 4, b2 4, c4 2 (ten rows) |
| 1 and 12 | b3 4, b4 4, b5 4 |
| 2 and 11 | b7 8, b6 4 |
| 3 and 10 | b4 4, b5 4, b6 4 |
| 4 and 9 | b1 4, b2 4, b3 4 |
| 5 and 8 | cf 9, st 2, c2 1 |
| 6 and 7 | cf 7, c8 4, c1 (column 6) or c0 (column 7) |

Each block of 16 units lies in one or two column pairs, so that the seven blocks sit on average 4.0 to
4.5 columns from the middle. Units of one net are spread evenly down their column. The feedback capacitor
takes the four middle columns with the step group and the split block.

Every column holds at most three nets. Each unit's bottom plate has a met3 tab with a via to a met2 stub
in the gap to its right, which ends on one of three met1 tracks, one per net of the column. The tracks,
0.27 um apart, run down to the met2 buses. Magic asks for 1.34 um between a MIM and any metal3 that is
not its own plate, which sets the 1.87 um gap between units. No met1 or met2 runs under a MIM. The top
plates are joined by a met4 strip over each column and by one bar in the gap between rows 10 and 11,
which leaves the ring on the side that faces the switch cell.

## Switches and drivers

Each DAC slice is one stripe of devices stacked in a column, every terminal strapped on met1 into a
channel of met2 tracks beside it. Nets that only one stripe uses share tracks where their spans do not
overlap. The plate outputs run down to the bus lines, and the nets that several stripes share run on
met3 rails above the stripes. The other inputs end in met2 pins on the top edge. The drawing reads its
devices and sizes from the schematic of brolift_s1_switch, so the two always hold the same devices.
Devices wider than 2 um are fingers of 2 um (4 um on the 20 um and 40 um reset gates), and every device
has its own bulk tap.

From the bottom, a stripe holds the NMOS devices, the PMOS devices and then the NMOS devices gated by the
decode outputs (en, enb, the h inputs, sumb and rsta). Within each group a device sits higher the fewer
gates lie between it and the decode outputs, so the decode outputs stay near their rails and the logic
nets stay short. The tracks are 0.56 um apart and the en and enb rails have vrefn between them. en and
enb carry 124 and 106 fF of wire. With all NMOS devices first, tracks 0.42 um apart and the two rails
side by side they carried about 230 fF each, and the extracted stage1 bench settled in 39.4 ns at
ss_cold instead of 29.7 ns.

The summing switches and the reset have their tracks in a fixed order, so sp and sn, and resp and resn,
see the same neighbours. The vssa rail is 1.4 um wide and lies under the top-plate wires.

## Amplifier

The amplifier is a stack of device rows, each with a channel of met3 runs above it. From the bottom
they are the capacitors with the bias resistors XRn and XRp beside them, the output resistors, the NMOS
switches with the bias sinks and the NMOS logic, the PMOS switches and logic, the input pair with its
cascodes and the error amplifier pair, the PMOS replicas, loads and cascodes, and the headers with the
error amplifier's mirror. Every terminal rises on met2 into the channel above its row, where each net
has one run, and a met4 trunk joins the runs of a net that reaches more than one channel. The tap rail
under each row runs to a met2 spine at the right edge, one for vssa and one for vdda.

- XM1 and XM2 are twelve units of two 5 um fingers in the order ABBAABBAABBA, between two halves of the
  cascodes XM3 and XM4 in the order ABBA, so both pairs share their centroids.
- XM5 to XM8 are five units each of two 10 um fingers, the two devices of each pair alternating.
- XRsha and XRshb are four 50.75 um segments each, in one implant block, joined in series by li1.
  XRsha takes the lower four and XRshb the upper four, not interleaved.
- Both sides of the switched-capacitor CMFB have the same column, Cs under Cc. The stubs of a lower
  capacitor pass under the bottom plate of the one above, which is vctl on both CMFB sides and vssa
  above the summing-node capacitor.
- Fingers are at most 12.8 um wide, so all p-diffusion lies within 15 um of its tap rail (LU.3 in
  Magic's rules).

The pins face outward on two edges. The cell is turned in the top cell, so its left edge faces the
arrays.

| Edge | Layer | Pins |
|---|---|---|
| left | met3 | inp, inn, outp, outn, senp, senn, vsum, vcm |
| top | met4 | p1, p2, preset, pd, ib, vctl, vref |
| top, at the right | met2 | vssa, vdda |

We checked the cell alone against its subcircuit with `signoff run CONFIG --only drawn`, on the cell that
`python3 layout/mdac1.py GDS --cell brolift_s1_ota` writes. KLayout and Magic find no violation, and LVS
matches 103 devices and 17 ports. The cell is 85.1 x 128.1 um (10,902 um2) with 1,360 fF of wiring, of which
281 fF is the n-wells' junction between vdda and vssa. Each output node carries about 70 fF of it.

## Wiring between the cells

The switch pins of sp, sn, vsum, vcm, resp and resn leave on met3 jogs at staggered heights and rise on
met4 to the amplifier pins. Each top plate leaves its array on the inner side, climbs the gap between
the array and the switch cell and runs over the vssa rail to its amplifier input, so both plates take the
same path mirrored. The dummy rings reach the vssa rail on met4 at their outer corners, and the amplifier's
supplies reach the vdda and vssa rails on met4 left of it.

## Checks

We ran each cell alone against its subcircuit and the whole block against build/netlists/brolift_mdac1.spice,
through signoff (`signoff run CONFIG --only drawn`), on the GDS that `make layout` writes. The KLayout
column is signoff's run of the kit's deck, and the kit's sky130A.lydrc run alone on the whole GDS finds
nothing either.

| Cell | KLayout DRC | Magic DRC | LVS | Area (um2) | Wiring (fF) |
|---|---|---|---|---|---|
| brolift_s1_array | clean | clean | 176 devices, 16 ports match | 3,389 | 460 |
| brolift_s1_switch | clean | clean | 248 devices match | 11,242 | 1,677 |
| brolift_s1_ota | clean | clean | 103 devices, 17 ports match | 10,902 | 1,360 |
| brolift_mdac1 | clean | clean | 362 devices match | 44,973 | 3,982 |

The switch cell and the block were checked at commit 54416ff; their device counts are those that netgen
prints once it has merged parallel fingers.
The wiring figure is the capacitance that Magic extracts besides the devices. In the block, sp and sn
carry 164.7 and 162.0 fF of it, and sp to resp and sn to resn 17.0 fF each (the extraction of `signoff run
signoff/mdac1.toml` at 54416ff). In the array, about 0.53 fF a unit lies between the two plates, mostly
the fringe of the top plate to its own bottom plate, and 0.63 to 0.65 fF on the single units c0 and c1.

The stage1 bench on the extracted block (`signoff run signoff/mdac1.toml` at commit 54416ff) gives:

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| settle_ns | 25.3 | 34.4 | 18.1 | at most 42 |
| gain (V/V) | 3.718 | 3.717 | 3.699 | 3.2 to 3.9 |
| cal_step_lsb | 31.99 | 31.58 | 31.87 | 31 to 33 |

The extraction costs the settling much more than the schematic suggests: with the same amplifier the
schematic settles in 12.6, 20.7 and 9.5 ns (stage-1 decks without the threshold search). The extracted
DAC switching reaches the plates about 4 ns later and kicks the output about 0.75 V the wrong way before
the amplifier responds, and the tail then slews. The analysis below was made on the tail-less amplifier.
Its schematic gave 18.8, 26.0 and 13.7 ns. We ran the deck that signoff wrote in plain ngspice with some of
the extracted wiring capacitors taken out. At ss_cold the netlist without the wiring of the decode outputs
settles in 25.8 ns, so that wiring makes the whole difference there: the decode cell drives en and enb
with a NAND and an inverter of 1 um devices. At ff_hot it costs 3.0 ns, the wiring of the plate,
summing-node and output nets 4.9 ns, and the netlist with no wiring at all settles in 17.3 ns.
