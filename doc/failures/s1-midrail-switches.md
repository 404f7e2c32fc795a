# Stage-1 resets open at ss_cold

The stage1 testbench at ss_cold gave residues that did not follow the input (0.0001 V for an input of 80 mV,
-0.35 V for the mid-scale calibration level) and a calibration step of -9.5 LSB, while tt was correct.

Cause: the CF reset and every CMFB switch were transmission gates of regular-Vt devices. At 1.62 V and -40 C
the PMOS threshold is near 1 V and the NMOS sees only 0.72 V of gate drive at VCM, so neither device conducts
near 0.9 V. The outputs were never reset and the CMFB capacitors never refreshed.

Fix: every switch that passes a level near mid-rail (CF reset, CMFB, the stage-2 input switch of the testbench)
is a low-Vt transmission gate, and the summing-node switches are low-Vt NMOS. The same run then gave a gain of
3.67 and a step of 32.0 LSB.
