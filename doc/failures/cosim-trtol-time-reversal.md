# Logic words lost with the analog trtol restored

## Seen

With `set xtrtol=7` in its control section, the sine conversion (`signoff sim` of the adc_sine deck at tt,
schematic) took 1624 s of CPU against 3148 s without it, on the same cells. Its log held 24 lines
`Error: time reversal (...) in Icarus Shim VPI!`, each pair about 0.3 ns into a rising edge of PHI1.
Ten of the 118 logged words moved by up to 4 codes, and the SNDR of the 100-word record fell from
60.05 dB to 58.40 dB (56.09 dB for the 10-bit code).

## Cause

When a deck holds XSPICE devices, ngspice lowers trtol from 7 to 1 for the whole circuit, and xtrtol
overrides that. The reversals show the analog solver stepping back in time after the logic had already
been run to a later time, which Icarus cannot undo, so the logic took some words on edges it saw at
the wrong time.

## Fix

The logic now sees every input 20 ns after its crossing (cosim_delay in the adc_bridge of
benches/cosim.inc), so its clock and decision edges reach Icarus while the analog circuit is quiet, and
the output word, VALID and OVR are no longer driven onto analog nets, whose edges at every clock made
ngspice reject steps right after the logic had run. With both, and `set xtrtol=7`, these runs had no
reversal (extracted stage 1):

| Run | CPU | Figure, against trtol 1 |
|---|---|---|
| adc_sine at tt (20 ns delay, word still on analog nets) | 2119 s | 58.93 dB, 57.34 dB 10-bit, SFDR 69.4 dB, against 58.80, 57.16 and 70.7 dB for the same cells at trtol 1 in 4172 s; 3 of the first 62 words moved by 4 or 5 codes |
| wakeup at ss_cold | 802 s | 1.868 us, which holds the 20 ns of the delay, against 1.848 us in 1260 s |
| adc_dc at ss_cold and ff_hot | 663 s and 633 s | the post found no word for the last level, because the word came 20 ns late; the stop moved 30 ns later |

The cores were shared by up to ten runs. With the word still on analog nets the wake-up run at ss_cold
reversed three times at 1.42 us, and without it the wake-up run at ff_hot still reversed three times at
220 ns, where the delayed PD edge falls into the bias start. The wake-up testbench therefore keeps the
logic's inputs at 50 ps and trtol at 1. The staircase, sine and power-down testbenches take the delay and
xtrtol = 7, and a reversal in any of them voids its run in sign-off, so a new one cannot pass unseen.

## Staircase with the stage-1 tail

With the tail under the stage-1 pair, the staircase runs of `.ci/run` at ss_cold and ff_hot stepped back
behind the logic 20 ns after PHI1 rose, where the delayed edges reach Icarus, and a rerun at trtol 1 with
the 20 ns delay reversed 40 and 15 times. The staircase testbench now gives the logic its inputs at once
and keeps trtol at 1, as the wake-up testbench does, and run H of `.ci/run` had no reversal at any corner.
