# Back end

Stages 2 to 7 are 1.5-bit flip-around MDACs with a gain of 2. Each samples the previous residue on
Cs and Cf together with bottom-plate timing, then flips Cf around a two-stage Miller amplifier and
drives the bottom of Cs to VREFP, VCM or VREFN by the held decision D = dh + dl - 1. Two StrongARM
comparators per stage, at the tap pair (1.00, 0.80) and its swap, decide at +Vref/4 and -Vref/4. A
three-comparator flash resolves the residue of stage 7. Every comparator reads its thresholds from one
poly ladder.

## Cells

| Cell | Kind | Ports | Parameter |
|---|---|---|---|
| brolift_comparator | leaf | inp inn refp refn ck q qb vdda vssa | |
| brolift_ladder | leaf | vrefp vrefn pd t065 t070 t075 t080 t085 t090 t095 t100 t105 t110 t115 vdda vssa | |
| brolift_ota_miller | leaf | inp inn outp outn cmo cmi vsum vcm s sb a ab preset pd ib vdda vssa | csample (default 250e-15) |
| brolift_mdac15_array | leaf | inp inn sump sumn outp outn vsum vrefp vrefn vcm s sb se seb a ab dh dl vdda vssa | csample (default 250e-15) |
| brolift_stage15 | parent | inp inn outp outn vrefp vrefn vcm t080 t100 s sb se seb a ab ck pd preset ib dh dl vdda vssa | csample: 250f, 125f, 60f |
| brolift_flash | parent | inp inn t070 t090 t110 ck df2 df1 df0 vdda vssa | |

In the amplifier, cmo is the CMFB control node and cmi the gate of the second-stage sources. The
stage joins them, and the loop testbench breaks the common-mode loop there. vsum is the summing-node
reference that the amplifier makes for its own array.

## Comparator

The input pair and the reference pair sit in parallel on one tail, crossed, so the latch compares
v(inp) - v(inn) with v(refp) - v(refn). Every threshold is a tap pair symmetric about 0.9 V, so both
pairs work at the same gate voltages. Each StrongARM output drives one inverter, and the inverters set
and reset a NOR latch that holds the decision while ck is low. The inverters give both outputs the same
load whatever the held state. A NAND latch hung straight on the outputs made the load depend on the
decision and broke the comparator.

- Input and reference devices are 4/0.6 um, the latch devices 1/0.3 um and the tail 12 um.
- The inverters and the SR latch use L = 0.18 um. At minimum length the logic of one comparator held in
  reset leaked 390 nA at ff, 1.98 V and 125 C, which for 26 comparators would have used the whole
  power-down budget. At 0.18 um it leaks 22 nA.
- With a 2 mV overdrive and 10 fF on each bit, the first output moves 0.64 ns after ck crosses
  mid-supply and the second 0.80 ns after, at tt. This is slower than the 0.5 ns we aimed for, because
  offset and leakage took priority. The stages have about 2 ns from the comparator clock to the amplify
  phase, so the DAC sees a settled decision.
- An 80-sample Monte Carlo run with the kit's mismatch models at tt (slow ramp across the (1.0, 0.8) V
  threshold) gave an offset sigma of 7.4 mV and a mean of 1.5 mV, so 3 sigma is 22 mV against the 30 mV
  target. The first sizing (3/0.45 um inputs, minimum-length latch) gave 9.7 mV in 40 samples. The four input devices account for about 4 mV of the sigma, and the latch for most of
  the rest.
- No static current flows in either clock state.
- At the stage-2 thresholds one device of each pair works near its threshold voltage at ss_cold, so the
  threshold follows the input common mode, about 1.5 mV for each mV at ss_cold. Stage 1 therefore holds
  its output common mode within 20 mV of VCM, and the s1_cm testbench checks both stage-2 thresholds at
  the live stage-1 output common mode. Stage 1 itself uses brolift_s1_comparator, which compares through
  capacitors (see the stage-1 note).

## Ladder

Sixteen identical 2 kohm segments of res_high_po (1.41 um wide, 8 um long) run from VREFP to VREFN,
23 uA at tt. Identical segments keep the head resistance out of the ratio. Power-down opens the string
at both ends with switches of about equal resistance, so their drop squeezes the taps symmetrically about
0.9 V instead of shifting them, and a weak pull-down holds t090, and with it the whole string, at VSSA.
Every tap that a comparator uses has 1 pF of MIM, and t080 and t100, which serve the twelve comparators
of stages 2 to 7, have 2 pF.

At tt with 25 ohm sources the taps were 1.1471 V (t115), 0.9988 V (t100), 0.8999 V (t090), 0.8009 V
(t080) and 0.6526 V (t065). In power-down the string drew 0.5 pA from VREFP and 0.75 nA from VDDA.

## Miller amplifier

The first stage is a low-Vt PMOS pair with a diode load and a cross-coupled pair of 0.92 its size. The
common mode sees two diodes, so the first stage needs no CMFB of its own, and the differential load is
small, which gives a first-stage gain near 28. The load devices are long and narrow, in strong
inversion, so their current mismatch stays near 1% and the cross pair keeps a wide margin from latching.
The second stage is an NMOS common-source device, a mirror of the diode, with a PMOS source driven by the
switched-capacitor CMFB. Miller compensation uses a MIM capacitor with a poly resistor of about 2.3/gm of
the second stage.

- The summing nodes sample at vsum, one input-pair Vsg and one IB times 60 kohm below VDDA, so the tail
  keeps a Vsd that grows with temperature like its Vdsat (0.17 V at ss_cold).
- The CMFB reference vbq comes from a sixth of the second stage driven by the first-stage output, so it
  carries exactly the second-stage current. With an IB-derived reference the output common mode sat
  70 mV high at ff_hot.
- Cs/Cc of the CMFB is 1/2. Cs is refreshed to VCM - v(vbq) while the stage samples and through PRESET,
  and PRESET holds the outputs at VCM and cmo at vbq.
- While the stage samples, the outputs are shorted together, so each amplify phase starts from zero.
- In power-down IB, the first-stage outputs, vbp and vbq go to their rails, vsum goes to VDDA so that
  no current flows through the 60 kohm, and PRESET holds the outputs at VCM. The control logic of the
  amplifier and the decoder of the array use L = 0.25 um against leakage. One stage-2 instance (array,
  amplifier and both comparators) then drew 46 nA from VDDA in power-down at ff, 1.98 V and 125 C,
  against 3.7 uA with minimum-length logic, and the ladder drew 0.65 nA.
- Every switch that passes a mid-rail level is a low-Vt transmission gate. Regular-Vt gates are open
  near 0.9 V at ss, 1.62 V and -40 C, which left stage 2 with 21 degrees of phase margin.

Everything scales with k = (csample + 110 fF)/360 fF, which is 1 for stage 2, 0.65 for stage 3 and 0.47
for stages 4 to 7. The 110 fF is the comparator, wire and CMFB load that does not shrink with the
sampling capacitance.

| Device (k = 1) | Size | Current at tt |
|---|---|---|
| Input pair | 30/1 um low-Vt PMOS | 11 uA each |
| Tail | 19.2/1 um PMOS | 2.4 IB |
| Diode / cross pair | 1/2 and 0.92/2 um NMOS | |
| Second stage | 6.75/1 um NMOS, 72/1 um PMOS source | 85 uA each |
| Miller capacitor, resistor | 180 fF, 4.7 kohm | |
| CMFB Cc, Cs | 40 fF, 20 fF | |

## Array

Cs and Cf are four MIM units each, a unit being csample/8 (31 fF for stage 2, 16 fF for stage 3,
7.5 fF for stages 4 to 7), each on its own line. The summing-node switch opens on se, before the input
switches open on s. The DAC switches are gated by a, so a decision held from the last period never
reaches the array while it samples.

## Results

The loop figures come from the loops_back testbench (schematic), which breaks each amplifier's
differential loop at its inputs and its common-mode loop at the CMFB control, with the real array in the
amplify phase, the next stage's array and comparators (the flash for stage 7) as load, and the bias from
brolift_bias. Phase margins are in degrees, A0 in dB, loop bandwidths in MHz, currents per amplifier
in uA.

| Corner | Stage | PM diff | PM cm | A0 | UGF diff | UGF cm | Current |
|---|---|---|---|---|---|---|---|
| tt | 2 | 71.7 | 107.1 | 66.0 | 39.8 | 8.5 | 196 |
| tt | 3 | 67.0 | 107.0 | 65.8 | 35.6 | 8.0 | 126 |
| tt | 4 to 6 | 63.1 | 107.1 | 64.7 | 29.0 | 7.4 | 96 |
| tt | 7 | 73.7 | 111.0 | 64.7 | 31.8 | 8.8 | 96 |
| ss_cold | 2 | 76.7 | 102.2 | 66.6 | 31.1 | 7.7 | 130 |
| ss_cold | 3 | 71.7 | 102.4 | 66.8 | 29.0 | 7.3 | 80 |
| ss_cold | 4 to 6 | 67.7 | 102.6 | 66.4 | 24.8 | 6.7 | 60 |
| ss_cold | 7 | 76.5 | 106.2 | 66.4 | 26.9 | 7.9 | 60 |
| ff_hot | 2 | 66.4 | 109.0 | 63.3 | 47.3 | 9.2 | 295 |
| ff_hot | 3 | 62.5 | 109.2 | 63.0 | 41.0 | 8.7 | 198 |
| ff_hot | 4 to 6 | 59.6 | 109.9 | 61.4 | 31.4 | 7.9 | 151 |
| ff_hot | 7 | 70.1 | 113.7 | 61.4 | 35.0 | 9.6 | 151 |

The six amplifiers draw 704 uA at tt against the 1.2 mA budget, and 1.10 mA at ff_hot.

The stage15 testbench (schematic) runs stages 2 to 6 with brolift_clkgen, brolift_bias, the ladder and
brolift_refdecap, and drives stage 2 through 25 ohm a side. Inputs of +30 mV and -30 mV give the gain of
stages 2 to 4 as each next stage holds it. An input of +130 mV makes residues of 0.26, -0.28 and 0.24 V
in stages 2, 3 and 4, and one period with both phases stretched to 300 ns gives their final values.
settle_ns is the last time after the amplify edge at which the residue is more than 0.8 mV (0.05% of
1.6 V) from that final value, and error_pct is the residue error, in percent of 1.6 V, at the normal
sampling instant of the next stage. Every decision of stages 2 to 4 is checked against its sampled input.

| Corner | Gain 2, 3, 4 | settle_ns 2, 3, 4 | error_pct 2, 3, 4 | Decision errors | Testbench VDDA current |
|---|---|---|---|---|---|
| tt | 1.9997, 2.0002, 1.9990 | 17.3, 20.8, 35.3 | 0.0003, 0.0011, 0.0032 | 0 of 9 | 726 uA |
| ss_cold | 2.0001, 2.0015, 2.0008 | 16.7, 29.1, 31.3 | 0.0027, 0.0031, 0.0063 | 0 of 9 | 455 uA |
| ff_hot | 2.0006, 1.9958, 1.9990 | 16.1, 23.1, 33.7 | 0.0037, 0.0025, 0.0029 | 0 of 9 | 1142 uA |

The amplify phase lasts about 47 ns, so the slowest residue (stage 4 at tt) settles with 12 ns to
spare.

## Open items

- The comparator decides in 0.64 ns at 2 mV, not the 0.5 ns we aimed for.
- The comparator offset comes from scratch Monte Carlo runs, not from a testbench of the project.
- The power-down leakage figures come from scratch transients of one stage and the ladder. The
  powerdown testbench of the whole macro has not been run with these cells.
- The crossings of the specification's ranges (ff at 125 C and 1.62 V, passives against transistors)
  have not been run on the back end.
