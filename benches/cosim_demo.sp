Brolift logic co-simulation demo: two decision patterns through the logic

.subckt demo_inverter in out vdda vssa
xmp out in vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a balanced edge
xmn out in vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length, light load
.ends

* SUPPLY
vsupply vdda 0 {vdd}
vground vssa 0 0

* CLOCK AND CONTROLS, 50 OHM SOURCES
vphi1 phi1_source 0 pulse(0 {vdd} 0 0.5n 0.5n 47.5n 100n)
rphi1 phi1_source phi1 50
cphi1 phi1 0 20f $ wire
vreset reset_source 0 pwl(0 0 150n 0 150.5n {vdd})
rreset reset_source rst_n 50
creset rst_n 0 20f $ wire
vpd pd_source 0 0
rpd pd_source pd 50
cpd pd 0 20f $ wire

* DECISION PATTERNS
* Pattern A until 1.525 us: D1 = +1, D2 = +1, D3..D7 = 0, flash 2, so Dbe = 129/256.
* Pattern B after it: D1 = -2, D2 = -1, D3 = +1, D4..D7 = 0, flash 1, so Dbe = -65/256.
* Every decision net has its own inverter, as it has its own SR latch in the converter.
vlow low_source 0 0
rlow low_source low_gate 50
vhigh high_source 0 {vdd}
rhigh high_source high_gate 50
vchange change_source 0 pwl(0 0 1.525u 0 1.5255u {vdd})
rchange change_source change_gate 50
xchange_bar change_gate change_bar vdda vssa demo_inverter

xd1_5 high_gate d1_5 vdda vssa demo_inverter
xd1_4 high_gate d1_4 vdda vssa demo_inverter
xd1_3 change_gate d1_3 vdda vssa demo_inverter
xd1_2 change_gate d1_2 vdda vssa demo_inverter
xd1_1 change_gate d1_1 vdda vssa demo_inverter
xd1_0 low_gate d1_0 vdda vssa demo_inverter
xd2_1 change_gate d2_1 vdda vssa demo_inverter
xd2_0 change_gate d2_0 vdda vssa demo_inverter
xd3_1 change_bar d3_1 vdda vssa demo_inverter
xd3_0 low_gate d3_0 vdda vssa demo_inverter
xd4_1 high_gate d4_1 vdda vssa demo_inverter
xd4_0 low_gate d4_0 vdda vssa demo_inverter
xd5_1 high_gate d5_1 vdda vssa demo_inverter
xd5_0 low_gate d5_0 vdda vssa demo_inverter
xd6_1 high_gate d6_1 vdda vssa demo_inverter
xd6_0 low_gate d6_0 vdda vssa demo_inverter
xd7_1 high_gate d7_1 vdda vssa demo_inverter
xd7_0 low_gate d7_0 vdda vssa demo_inverter
xdf2 high_gate df2 vdda vssa demo_inverter
xdf1 change_gate df1 vdda vssa demo_inverter
xdf0 low_gate df0 vdda vssa demo_inverter

* LOGIC
.param cosim_delay = 20n
.include benches/cosim.inc
.include benches/cosim_word.inc

* LOADS ON THE LOGIC OUTPUTS
cpreset preset 0 20f $ wire
cvalid valid 0 20f $ wire
covr ovr 0 20f $ wire
cdout11 dout11 0 20f $ wire
cdout10 dout10 0 20f $ wire
cdout9 dout9 0 20f $ wire
cdout8 dout8 0 20f $ wire
cdout7 dout7 0 20f $ wire
cdout6 dout6 0 20f $ wire
cdout5 dout5 0 20f $ wire
cdout4 dout4 0 20f $ wire
cdout3 dout3 0 20f $ wire
cdout2 dout2 0 20f $ wire
cdout1 dout1 0 20f $ wire
cdout0 dout0 0 20f $ wire

.control
set num_threads=1
* The logic sees its inputs 20 ns late (cosim_delay), which lets ngspice keep trtol at 7.
set xtrtol=7
tran 0.5n 3.2u

* WORD ON THE ANALOG NETS
let threshold = v(vdda) / 2
let word = 2048*(v(dout11) gt threshold) + 1024*(v(dout10) gt threshold) + 512*(v(dout9) gt threshold)
let word = word + 256*(v(dout8) gt threshold) + 128*(v(dout7) gt threshold) + 64*(v(dout6) gt threshold)
let word = word + 32*(v(dout5) gt threshold) + 16*(v(dout4) gt threshold) + 8*(v(dout3) gt threshold)
let word = word + 4*(v(dout2) gt threshold) + 2*(v(dout1) gt threshold) + (v(dout0) gt threshold)

* Each pattern gives the word of D1/4 + eta1 Dbe + eta3 Dbe^3 at the start coefficients.
meas tran code_a find word at=1.45u
meas tran code_b find word at=3.15u
meas tran preset_fall when v(preset)=threshold fall=1
meas tran valid_rise when v(valid)=threshold rise=1

* Clocks counted in rising edges from the first one after reset, at 200 ns, which the logic
* sees 20 ns late.
let preset_clocks = (preset_fall - 220n) / 100n + 1
let valid_clocks = (valid_rise - 220n) / 100n + 1
echo "preset_clocks = $&preset_clocks"
echo "valid_clocks = $&valid_clocks"
.endc
.end
