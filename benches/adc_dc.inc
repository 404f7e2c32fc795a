* Brolift converter on transistors with its logic, DC staircase at the start coefficients
* The deck that includes this sets the input common mode dc_cm.

.param cosim_delay = 50p
.include benches/converter.inc

* The tolerance of the sine deck, whose words it kept within 4 codes.
.option reltol=2e-3

* INPUT
* Levels of scripts/adc_dc_levels.py, one table a corner, changed 75 ns after a PHI1 rising edge
* and held one clock: the input switch is open then, and the next sampling phase tracks the new
* level for 48 ns. Two levels sit 2 LSB either side of each measured stage-1 threshold.
.include benches/adc_dc_stimulus.inc
.csparam dc_vdd = {vdd}

Vpd pd_src 0 0
* Reset is released at 50 ns, so that VALID, 18 rising edges later, still rises at 1.8 us.
Vrst rst_src 0 pwl(0 0 50n 0 50.5n {vdd})

.control
set num_threads=1
* The logic sees its inputs at once, and ngspice keeps trtol at 1, as in the wake-up testbench. With the
* stage-1 tail, ngspice stepped back behind the logic 20 ns after PHI1 rose at ss_cold and ff_hot, with the
* inputs 20 ns late, at trtol 7 and at trtol 1 alike, which voids a run.

* CORNER
* The stimulus picks its table by process and supply, and the temperature is checked here.
let deck_temp = $temp
if dc_table = 0
  echo "adc_dc: no staircase table for this process and supply"
  quit 1
end
if abs(deck_temp - dc_table_temp) gt 0.01
  echo "adc_dc: no staircase table at $&deck_temp C"
  quit 1
end
echo "staircase_table = $&dc_table"

* The run stops once the word of the last level is logged.
save d1_5 d1_4 d1_3 d1_2 d1_1 d1_0
let stop = dc_stop_ns * 1e-9
tran 0.5n $&stop 0 2n

* STAGE-1 DECISIONS
* The comparators decide when PHI1 falls, 48 ns into a clock, and hold until the next PHI1,
* so each clock's decision is read at 75 ns and logged against its falling edge.
linearize d1_5 d1_4 d1_3 d1_2 d1_1 d1_0
let clocks = floor(stop / 100n) - 1
let edge_ns = vector(clocks)
let bit5 = vector(clocks)
let bit4 = vector(clocks)
let bit3 = vector(clocks)
let bit2 = vector(clocks)
let bit1 = vector(clocks)
let bit0 = vector(clocks)
let half = dc_vdd / 2
let k = 0
while k < clocks
  let index = floor(((k + 1) * 100n + 75n) / 0.5n + 0.5)
  let edge_ns[k] = (k + 1) * 100 + 48
  let bit5[k] = d1_5[index] gt half
  let bit4[k] = d1_4[index] gt half
  let bit3[k] = d1_3[index] gt half
  let bit2[k] = d1_2[index] gt half
  let bit1[k] = d1_1[index] gt half
  let bit0[k] = d1_0[index] gt half
  let k = k + 1
end
set decisions = $curplot
setplot new
let decision_ns = {$decisions}.edge_ns
let d1_5 = {$decisions}.bit5
let d1_4 = {$decisions}.bit4
let d1_3 = {$decisions}.bit3
let d1_2 = {$decisions}.bit2
let d1_1 = {$decisions}.bit1
let d1_0 = {$decisions}.bit0
set wr_vecnames
set wr_singlescale
wrdata decisions.txt d1_5 d1_4 d1_3 d1_2 d1_1 d1_0
.endc
