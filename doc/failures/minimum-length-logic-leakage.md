# Minimum-length logic leaking in power-down

**Seen.** A scratch transient of one stage-2 instance (array, Miller amplifier, two comparators) and
the ladder, held in power-down with the clocks low at ff, 1.98 V and 125 C, drew 3.7 uA from VDDA for
the stage and 0.22 uA for the ladder. One comparator alone, held in reset, drew 390 nA.

**Cause.** Every inverter, NAND and NOR was drawn at L = 0.15 um. In power-down each has one device off
with the full supply across it, and at ff and 125 C these short devices leak 100 to 200 nA per um of
width. With 26 comparators and seven stages the macro would have spent its 10 uA on logic leakage.

**Fix.** The comparator's output inverters and SR latch use L = 0.18 um with widths scaled by 1.2, which
brings a comparator to 22 nA and costs 0.1 ns of decision time. The amplifier's control logic, the
array decoder and the ladder's inverter, which have nanoseconds to spare, use L = 0.25 um. The same runs
then gave 46 nA for the stage and 0.65 nA for the ladder.
