# Sampler record at the default tolerance

At the default reltol the sampler deck gave 72.9 dB of SFDR at ff_hot (32 samples, schematic), with
spurs of -73 to -75 dB in bins 2, 3, 6 and 12, none of them a harmonic of the input. A sine fitted to the
record left 250 uV rms of scatter at ff_hot and 100 uV at tt.

Cause: the held charge carries the solver's relative error, 1e-3 of a 0.5 V node, so the scatter was
numerical and not in the circuit.

Fix: the deck sets reltol = 1e-4. The same corner then gave 82.1 dB with the third harmonic on top and
41 uV of scatter, at about twice the run time.
