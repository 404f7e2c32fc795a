# Logic bench missed a capture on the wrong edge

## Seen

The self-checking logic bench (tests/brolift_logic_tb.sv in Icarus, no corner) still reported `failures = 0` after the even-stage and flash registers were moved from the falling to the rising clock edge, which is exactly the slip that the first design review warned about.

## Cause

The bench changed each even-stage decision as a clean step at PHI2 falling plus 2 ns, which is the PHI1 rising edge itself. The simulator's event order let the rising-edge registers take the new value, so the wrong edge looked right.

## Fix

Every decision is now unknown (x) for 5 ns after its latch edge, as a comparator that is still resolving would be. The same slip now gives 1505 failures, and `test_bench_catches_planted_slip` in tests/test_logic.py keeps that case.
