.subckt brolift_bootstrap vin b1 b2 b3 b4 b5 b6 b7 c8 c4 c2 c1 c0 trk pd vdda vssa

* ENABLE
XMe1 pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMe2 pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMe3 onb trk onb_x vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMe4 onb_x pdb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMe5 onb trk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMe6 onb pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMe7 on onb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, drives the pump switches
XMe8 on onb vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ inverter, long because it is off in PD

* PUMP
* CB is charged to VDDA while the switch is off and then put between vin and the switch
* gate. The n-wells of XMchg and XMtop sit on the top plate, the highest node.
XCb0 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ CB in five 0.1 pF pieces, 0.5 pF keeps the boosted Vgs near 0.85 VDDA
XCb1 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ CB in five 0.1 pF pieces, 0.5 pF keeps the boosted Vgs near 0.85 VDDA
XCb2 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ CB in five 0.1 pF pieces, 0.5 pF keeps the boosted Vgs near 0.85 VDDA
XCb3 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ CB in five 0.1 pF pieces, 0.5 pF keeps the boosted Vgs near 0.85 VDDA
XCb4 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ CB in five 0.1 pF pieces, 0.5 pF keeps the boosted Vgs near 0.85 VDDA
XMchg vdda gate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges CB, off once the gate rises with the top plate
* XMbot lets go of the bottom plate only once on is high and gate_x has risen, that is once the
* gate is up and XMbin conducts. Released with onb alone, the plate floats while XMtop pours the
* top-plate charge into the switch gates, and it falls below VSSA. XMbe pulls the plate down on
* onb at the end of tracking, one gate ahead of XMbot, so the gate already falls through CB and
* XMtop while XMg1 pulls gate_x down, and XMg2 stays below 1.98 V from drain to source.
XMbot bot hold vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ holds the bottom plate at VSSA while off, wide so the charging current of the switch gates drops under 40 mV
XMbe bot onb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls the bottom plate down first at the end of tracking
XMh1 hold on hold_x vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND, series pull-down, 2 um so XMbot lets go quickly
XMh2 hold_x gate_x vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND, series pull-down, 2 um so XMbot lets go quickly
XMh5 hold_x onb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ grounds the stack node before gate_x falls, which would kick it below VSSA
XMh3 hold on vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, turns XMbot on at the end of tracking, 1 um keeps the kick from on small
XMh4 hold gate_x vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NAND, weak so it trips well below the lowest gate_x of about 0.8 V
XMbin bot gate vin vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts the bottom plate to vin
XMtop gate ctl top top sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ passes the top plate to the gate, rise near 0.3 ns, long because it holds off VDDA in PD
XMoff ctl gate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds XMtop off while the gate is low
XMon ctl on bot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns XMtop on from the bottom plate
* XMg2 takes the boosted gate on its drain with its own gate at VDDA, so gate_x stays
* one threshold below VDDA and the clocked XMg1 and XMg3 never see the boost.
XMg2 gate vdda gate_x vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drops the boost, six times XMg1 so gate_x cannot fall far ahead of the gate at turn-off at ss, -40 C
XMg1 gate_x onb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges the gate
XMg3 gate_x pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the gate off in PD, long so it cannot pull gate_x far ahead of the gate at PD entry

* SWITCH LEGS
* One leg a plate, sized with its capacitance, so the whole array tracks through
* about 50 ohm with a constant Vgs.
XMs_b1 b1 gate vin vssa sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 16 Cu
XMs_b2 b2 gate vin vssa sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 16 Cu
XMs_b3 b3 gate vin vssa sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 16 Cu
XMs_b4 b4 gate vin vssa sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 16 Cu
XMs_b5 b5 gate vin vssa sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 16 Cu
XMs_b6 b6 gate vin vssa sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 16 Cu
XMs_b7 b7 gate vin vssa sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 16 Cu
XMs_c8 c8 gate vin vssa sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 8 Cu
XMs_c4 c4 gate vin vssa sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.362 as=0.362 pd=3.08 ps=3.08 $ 4 Cu
XMs_c2 c2 gate vin vssa sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.18 as=0.18 pd=1.82 ps=1.82 $ 2 Cu
XMs_c1 c1 gate vin vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1 Cu
XMs_c0 c0 gate vin vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1 Cu
.ends
