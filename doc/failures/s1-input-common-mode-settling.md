# Stage-1 settling with a high input common mode

The stage1 testbench with its input common mode raised from 0.9 to 0.95 V gave 53.9 ns of residue
settling at ss, 1.62 V, 125 C on the extracted stage-1 MDAC, against the 42 ns limit, and 38.3 ns at tt
(`signoff sim signoff/brolift.toml stage1 --corner ss_cold --at temp=125 --at vdd=1.62 --at vincm=0.95`,
commit a113ea2). At 0.9 V the same corner gave 38.4 ns. The testbench had only run at 0.9 V, and the
s1_cm testbench, which moves the input common mode, reads the output common mode and the thresholds but
not the settling.

Cause: the input pair had no tail. Its gates are the summing nodes, which sample vsum in p1 and hold their
common mode by charge in p2. The plates that sampled the input common mode move in p2 to references centred
on 0.9 V, so a 0.95 V input pulls the summing nodes about 37 mV below vsum (0.540 against 0.577 V at ss,
1.62 V, 125 C on the schematic). The pair current mirrors the vsum diode, so its gm fell by about a third
where the pair is already weakest. A 0.85 V input raises it by the same amount and the settling improves.

Attempt 1, a tail mirrored from the low-Vt diode, with the summing nodes sampling a resistor tap 0.12 V
above its gate (schematic): the settling no longer depended on the input common mode, but the tap can only
be pulled back by IB. After each start the summing nodes sat up to 0.5 V high for eight conversions, and
the gain conversions read 2.8 to 4.3.

Attempt 2, the diode that sets vsum and the tail made regular-Vt, with the pair left low-Vt, so that the
threshold step between the two types gives the tail its headroom while vsum stays a diode node. With the
tail at 100 um in 5 um fingers the extracted block settled in 39.6 ns at ss, 1.62 V, 125 C and 0.95 V, and
the calibration step at ss_cold fell to 29.7 LSB. The summing nodes now sit near 0.78 V at ss_cold, where
the 4 um low-Vt summing-node switches no longer settled them within p1 (doubling them in a copy of the
extraction gave 31.4 LSB). The tail is slew-limited, unlike the tail-less pair, and the extracted DAC
switching kicks the output about 0.75 V the wrong way before the amplifier responds.

Fix: the tail is 140 um in 8.75 um fingers (40 to 50 IB) and the summing-node switches are 8 um. In run H
of `.ci/run` the extracted block settles in 23.4, 32.8 and 16.3 ns at tt, ss_cold and ff_hot, in 17.0 to
32.8 ns with the input common mode at 0.85 and 0.95 V at those corners, and in 28.2 and 31.7 ns at ss,
1.62 V, 125 C. The calibration step at ss_cold is 31.51 LSB, and the stage-1 amplifier draws about twice
the current of the tail-less one.
