# Stage-1 settling slow at ss_cold

With the bias fixed, the stage1 testbench at ss_cold gave a settling time of 45 to 66 ns against the 42 ns
limit, a ±50 mV pair that was 36 mV apart in offset, and a calibration step of 34 to 36 LSB. tt settled in
17 ns.

Cause: three slow processes at once.

- The SC CMFB only averaged Cs into Cc, about 12% a period against the gate capacitance of the loads, while
  the plain-diode replica put the steady-state control about 0.1 V away from its reference. The output common
  mode sat 150 mV low for many periods, and through CF it dragged the summing nodes, and so vsum, each p1.
- After the operating point the summing nodes were far below vsum, and only IB (6 uA at ss_cold) charges
  their 2.6 pF, about 0.1 V a period.
- The emulated stage-2 input held its summing node with one low-Vt NMOS at VCM, near 50 kohm at 1.62 V and
  -40 C, which left a 13 ns tail on the residue.

Fix: vctl is tied to its reference in p1 and during PRESET, while the outputs sit at VCM, so every p2 starts
from the same CMFB state. PRESET also holds the summing nodes at vsum. The testbench loads stage 1 with the
real stage 2. The same corner then settles in 28 ns with a gain of 3.83 and a step of 31.9 LSB.
