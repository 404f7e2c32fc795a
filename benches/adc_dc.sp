Brolift converter on transistors, DC staircase at the start coefficients

.include benches/converter.inc

* INPUT
* Levels from scripts/adc_dc_levels.py, changed 75 ns after a PHI1 rising edge and held one clock: the input switch is open then, and the next sampling phase tracks the new level for 48 ns.
.include benches/adc_dc_stimulus.inc

Vpd pd_src 0 0
Vrst rst_src 0 pwl(0 0 150n 0 150.5n {vdd})

.control
set num_threads=1
tran 0.5n 5.7u 0 2n
.endc
.end
