# Code log line from an unknown clock at time zero

## Seen

In the first cosim_demo run (tt) codes.txt began with the line `0.000 x x x`. The wrapper logged on every falling clock edge, and the step of the clock from x to 0 at time zero counts as one in Verilog.

## Cause

Verilog counts steps through x as edges. The same rule would let an adc_bridge with a band between in_low and in_high turn one slow clock edge into two rising edges in the logic.

## Fix

The wrapper logs only a full 1 to 0 step of the clock. The bridges into the logic use one threshold at half the supply (in_low = in_high), so they never pass an x on a rail-to-rail net.
