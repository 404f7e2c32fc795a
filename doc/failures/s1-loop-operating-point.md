# Loop testbench operating point at a rail

The first loops testbench at tt put the stage-1 outputs at 1.8 V in .op and gave 26.7 dB of gain.

Cause: the summing nodes, the CMFB control and the CMFB capacitors hold their levels by charge. In .op they
float, and their levels were set by junction and subthreshold leakage. A few mV on the CMFB control moves the
open-loop output common mode by volts.

Fix: the testbench gives the summing nodes and the CMFB control their p2 levels through 10 Mohm from two DC
servos, which reproduce what CF and the CMFB capacitors do to the charge (the summing nodes move by beta times
the output common-mode error, the control by all of it). The amplifier brings its CMFB control and reference
out as test ports for this. Crossings are searched above 1 MHz, where the servos no longer act.
