Brolift converter on transistors, 4.9 MHz sine at -1 dBFS

.include benches/converter.inc

* INPUT
* 49 cycles in 100 samples at 10 MS/s, 0.713 V peak differential (-1 dBFS of 0.8 V).
Vip vinp_src 0 sin(0.9 0.35652 4.9meg 0 0 0)
Vin vinn_src 0 sin(0.9 -0.35652 4.9meg 0 0 0)
Vpd pd_src 0 0
Vrst rst_src 0 pwl(0 0 150n 0 150.5n {vdd})

.control
set num_threads=1
* Words are valid from about 1.85 us. The record is the first 100 valid words.
tran 0.5n 12.2u 0 2n
meas tran iavg avg i(vdda) from=2u to=12u
meas tran vavg avg v(vdda) from=2u to=12u
let pmw = -iavg*vavg*1e3
echo "power_mw = $&pmw"
.endc
.end
