Brolift converter on transistors, DC staircase at an input common mode of 0.85 V

* A record outside CI at the low end of the input common-mode range
.param dc_cm = 0.85
.include benches/adc_dc.inc
.end
