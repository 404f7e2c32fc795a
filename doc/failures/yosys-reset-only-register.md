# Coefficient registers rejected by Yosys

## Seen

`yosys -p "read_slang -I rtl rtl/brolift_logic.sv"` stopped with "simple if-else pattern expected in modeling an asynchronous load on a flip-flop" on the eta1 and eta3 registers. Icarus had read the same file without a warning.

## Cause

The registers were written with a reset branch only, because nothing updates them until the calibration engine exists. Yosys's slang front end wants an explicit else branch for a register with an asynchronous reset.

## Fix

The registers hold their value in an explicit else branch. `test_yosys_reads_the_logic` in tests/test_logic.py reads the file with read_slang on every test run.
