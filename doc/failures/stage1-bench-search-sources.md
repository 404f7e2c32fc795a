# Stage-1 testbench slowed by its searching sources

**Seen.** Once the stage1 testbench searched the thresholds of six brolift_s1_comparator copies, it ran
past 22 CPU-minutes at tt without finishing, against about 3 minutes before. The s1_cm testbench, with
the same cells and the same kind of search, simulated 1020 ns in 4 to 5 minutes. A cut of the stage1
deck to its first 25 ns, inside PRESET, took 290 CPU-seconds, with 27262 Newton iterations for 803 time
points. The same 25 ns of s1_cm took 6 CPU-seconds, with 525 iterations for 115 points. The node
voltages of the two cuts agreed to the millivolt, no node oscillated, and the bias started up along the
same path in both, so the circuit was not at fault.

**Cause.** Two things in the deck, both testbench artefacts.

- Each searching source was a B source whose current was v(step) times a hard comparison of its
  comparator's output, where step is the node of a PWL voltage source. With that form the 25 ns cut took
  14294 iterations and 133 CPU-seconds even with the step held at zero. With the same source reading
  its steps as a function of time, as s1_cm does, it took 385 iterations and 9 CPU-seconds. Reading
  v(step) alone, without the comparison, took 1304 iterations. We have not traced why a dependence on a
  node held by an ideal source slows ngspice's iterations so much.
- The PHI1 source began with a 1 ps segment, PWL(0 0 0.001n 0 0.5n vdd ...). It cut the first time
  step to 0.01 ps, and with it the same 25 ns took twice as long again (27262 iterations).

**Fix.** The deck generator now writes the halving steps once as a function of time, with pwl(), and
the searching sources read that function. pwl() extends its last segment, so the steps end on a flat
segment past the end of the run. Vstep stays, with the same corners, only to place time points on them.
PHI1 starts at 0 V and rises from there, and the steps rise and fall in 0.5 ns, so no source has a
segment shorter than an edge. The area of each step, and so the search, is unchanged. No cell changed.
