Brolift converter on transistors, DC staircase at the start coefficients

.include benches/converter.inc

* INPUT
* Levels from scripts/adc_dc_levels.py, changed 75 ns after a PHI1 rising edge and held three clocks.
.include benches/adc_dc_stimulus.inc

Vpd pd_src 0 0
Vrst rst_src 0 pwl(0 0 150n 0 150.5n {vdd})

.control
set num_threads=1
tran 0.5n 13.7u
.endc
.end
