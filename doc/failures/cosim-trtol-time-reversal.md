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

The converter decks keep ngspice's trtol of 1. The same option halved the wake-up run at tt (627 s
against 1383 s, the same wake time and no reversal), but a deck that can lose a word this way is not
used for a figure.
