Brolift converter on transistors, DC staircase at the start coefficients

.param dc_cm = 0.9
.include benches/adc_dc.inc
.end
