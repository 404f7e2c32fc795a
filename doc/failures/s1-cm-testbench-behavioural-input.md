# Common-mode testbench slowed by behavioural input sources

With the stage-1 MDAC extracted, `signoff sim signoff/brolift.toml s1_cm --corner tt --at vincm=0.85` ran
for more than 18 CPU-minutes without finishing, and at ss_cold the crossing runs reached signoff's 30-minute
time-out. The same testbench on the schematic had taken 3 to 5 minutes.

Cause: the input pins were driven by two behavioural sources that each read the node of a third, a PWL
source holding the differential level. ngspice then took about 9 Newton iterations a time point instead of
about 5 in the stage1 testbench, and a debug copy stopped with 'timestep too small' on vinp. The stage1
testbench had shown the same slowdown from sources that read a source node, and had been rewritten for it.

Fix: each pin has its own PWL source, whose values are vincm plus or minus half the differential level,
written as parameter expressions, so the stimulus is the same. The testbench then took 178 CPU-seconds at tt
and 154 to 168 s at ff_hot and ss_cold on the extracted MDAC. On the schematic it gave 19.1 mV of output
common-mode error at ff_hot and 0.95 V, against 18.65 mV from the old form in run C, with the three wire
capacitors of the MDAC removed in between.
