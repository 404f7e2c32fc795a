# Model against transistors on the stage-1 gain at ff_hot

## Seen

The model_gain testbench (`signoff sim signoff/brolift.toml model_gain --corner C`, extracted stage 1)
gave a model gain of 3.7709 against 3.7563 on the transistors at tt (0.39%), 3.7369 against 3.7487 at
ss_cold (0.32%) and 3.7290 against 3.7093 at ff_hot (0.53%), where the row allows 0.5%. The model is
higher at tt and ff_hot and lower at ss_cold.

## Cause

The model's stage 1 is the charge equation with the measured capacitors and an amplifier curve fitted
to five calibration conversions, whose levels come from the DAC drivers on VREFP and VREFN. The
transistor gain is taken as the stage1 testbench takes it, from inputs of +50 and -50 mV through the
bootstraps. The parameter file has no linear gain of the sampling network. The block simulation of
the sampling network found its sampled fundamental 0.26% under the applied amplitude at tt, and the
drivers' levels carry their own error into the fit, so the two paths differ by a few tenths of a
percent, most at ff_hot.

## Fix

None yet. The next attempt gives the model a linear gain of the input path, measured in the block
simulations from a DC input through the bootstraps, and fits the amplifier on conversions of that
path rather than on calibration levels alone.
