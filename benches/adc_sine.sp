Brolift converter on transistors, 4.9 MHz sine at -1 dBFS

.param cosim_delay = 20n
.include benches/converter.inc

* With reltol = 2e-3 and only the supply saved, the first 3 us took 28% less CPU than at the
* defaults, and no word moved by more than 4 codes.
.option reltol=2e-3

* INPUT
* 49 cycles in 100 samples at 10 MS/s, 0.713 V peak differential (-1 dBFS of 0.8 V).
Vip vinp_src 0 sin(0.9 0.35652 4.9meg 0 0 0)
Vin vinn_src 0 sin(0.9 -0.35652 4.9meg 0 0 0)
Vpd pd_src 0 0
* Reset is released at 50 ns, so that VALID, 18 rising edges later, still rises at 1.8 us.
Vrst rst_src 0 pwl(0 0 50n 0 50.5n {vdd})

.control
set num_threads=1
* The logic sees its inputs 20 ns late (cosim_delay), which lets ngspice keep trtol at 7.
set xtrtol=7

* Words are valid from 1.85 us. The record is the first 100 valid words, and the run ends
* once the last of them is logged. Only the supply is kept for the power.
save i(vdda) v(vdda)
tran 0.5n 11.8u 0 2n

* A run cut short would average a window that is not there.
let tend = time[length(time) - 1]
let iavg = 1
let vavg = 0
meas tran iavg avg i(vdda) from=1.8u to=11.8u
meas tran vavg avg v(vdda) from=1.8u to=11.8u
if iavg gt 0.5 | vavg lt 0.5 | tend lt 11.79u
  echo "adc_sine: no average supply"
  quit 1
end
let pmw = -iavg*vavg*1e3
echo "power_mw = $&pmw"
.endc
.end
