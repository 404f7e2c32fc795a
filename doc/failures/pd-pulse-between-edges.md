# PD pulse between two clock edges

A PD pulse that began and ended between two rising edges of PHI1 (high from 3010 to 3090 ns with edges
at 3000 and 3100 ns) stopped the bias, gated the clocks and pulled vsum and the Miller CMFB controls to
their rails, but left VALID high and PRESET low. pd reached the wake-up counter only through a two-flop
synchronizer clocked by clk, and no edge saw the pulse, so the count never restarted while the bias and
the summing nodes recovered.

Fix: pd now clears the synchronizer, the count, PRESET and VALID asynchronously, and only its release
is synchronized to clk. A pulse of any length restarts the eight clocks of PRESET and the eighteen of
wake-up. The logic testbench applies an 80 ns pulse between two rising edges and checks both counts, and
a test plants the old synchronous form and expects the testbench to fail.
