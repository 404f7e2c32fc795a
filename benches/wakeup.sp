Brolift wake-up from power-down with a large stage-1 residue

* PD falls on a PHI1 edge, and seen 20 ns late with xtrtol = 7 its edge fell into the bias start
* at ff_hot, where ngspice stepped back behind the logic. The logic therefore sees its inputs
* at once here, and ngspice keeps trtol at 1.
.param cosim_delay = 50p
.include benches/converter.inc

* INPUT
* DC at +0.12 Vref (96 mV differential), so that stage 1 carries a large residue.
Vip vinp_src 0 0.948
Vin vinn_src 0 0.852
* PD held from the start, so the run begins in the power-down state, and released at 0.2 us.
Vpd pd_src 0 pwl(0 {vdd} 0.2u {vdd} 0.2005u 0)
Vrst rst_src 0 pwl(0 0 150n 0 150.5n {vdd})

.control
set num_threads=1

* Words come from the logic's own log, so one node is kept.
save vdda
tran 0.5n 3.6u 0 2n
.endc
.end
