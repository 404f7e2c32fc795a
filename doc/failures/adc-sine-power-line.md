# adc_sine lost its figures to the power line

The sine run at tt (`signoff sim signoff/brolift.toml adc_sine --corner tt`) converted the whole record,
but ngspice stopped on the line that turned the average supply current into power, and every figure of
the bench was void.

Cause: the line multiplied by `{vdd}` inside the control section. Braces are a netlist parameter, which
the control language does not see, so the expression read an undefined vector `vdd`.

Fix: the deck measures the average of v(vdda) over the same window and multiplies by that. The same
control lines were then run on a 0.3 us cut of the deck at tt and printed power_mw. The SNDR of the lost
run, computed afterwards from its code log by benches/post/adc_sine.py, was 60.26 dB.
