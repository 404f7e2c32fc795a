Brolift supply current in power-down

.param cosim_delay = 20n
.include benches/converter.inc

* INPUT AND CONTROLS
* PD high for the whole run with the clocks running, input at a large differential value.
Vip vinp_src 0 1.2
Vin vinn_src 0 0.6
Vpd pd_src 0 {vdd}
Vrst rst_src 0 pwl(0 0 150n 0 150.5n {vdd})

.control
set num_threads=1
* The logic sees its inputs 20 ns late (cosim_delay), which lets ngspice keep trtol at 7.
set xtrtol=7

* Only the supply current is kept.
save i(vdda)
tran 0.5n 3u 0 2n

* A run cut short would average a window that is not there.
let tend = time[length(time) - 1]
let iavg = 1
meas tran iavg avg i(vdda) from=2u to=3u
if iavg gt 0.5 | tend lt 2.99u
  echo "powerdown: no average supply current"
  quit 1
end
let ipd = -iavg*1e6
echo "ipd_ua = $&ipd"
.endc
.end
