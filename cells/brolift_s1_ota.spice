.subckt brolift_s1_ota inp inn outp outn vcm p1 p2 preset pd ib vdda vssa

* INPUT PAIR AND NMOS CASCODES
* There is no tail source. The pair mirrors XMbias, whose gate node ib also holds the summing nodes
* while they sample. Their common mode is then fixed by charge, so the stack keeps the
* headroom of one device for the output swing at 1.62 V.
XM1 xn inp vssa vssa sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=14.5 as=14.5 pd=105.8 ps=105.8 $ 20 units of XMbias, weak to moderate inversion at 125 C for gm/Id near 16
XM2 xp inn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=14.5 as=14.5 pd=105.8 ps=105.8 $ matched to XM1
XM3 outn vbn xn vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=8.7 as=8.7 pd=63.5 ps=63.5 $ short, sets roughly half of the output resistance
XM4 outp vbn xp vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=8.7 as=8.7 pd=63.5 ps=63.5 $ matched to XM3

* PMOS CASCODES AND LOADS
XM5 outn vbp yn vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=14.5 as=14.5 pd=105.8 ps=105.8 $ wide, Vsd near 0.15 V at the top of the swing
XM6 outp vbp yp vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=14.5 as=14.5 pd=105.8 ps=105.8 $ matched to XM5
XM7 yn vctl vdda vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=14.5 as=14.5 pd=105.8 ps=105.8 $ load, ten units of XMref
XM8 yp vctl vdda vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=14.5 as=14.5 pd=105.8 ps=105.8 $ matched to XM7

* BIAS
XMbias ib ib vssa vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ takes IB, its gate is the summing-node reference
XMsinkr vref ib vssa vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 IB into the load replica
XMref vref vref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ load replica at the load current density, CMFB reference
XMsrcn vbn vref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ IB for the NMOS cascode bias
XRn vbn vnd vssa sky130_fd_pr__res_high_po w=0.69 l=63 $ 30k, IB times R sets the drain of XM1 and rises with temperature like Vdsat
XMcasn vnd vnd vssa vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of XMbias, so vbn follows vsum
XMsinkp vbp ib vssa vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ IB for the PMOS cascode bias
XRp vpd vbp vssa sky130_fd_pr__res_high_po w=0.69 l=42 $ 20k, IB times R sets the drain of XM7
XMcasp vpd vpd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of XM5 at its current density
XCib ib vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF, holds ib against the kick of the summing-node switches

* CONTROL LOGIC
XMi1 pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMi2 pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ inverter
XMi3 presetb preset vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMi4 presetb preset vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ inverter
XMc1 chgb_m p1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMc2 chgb preset chgb_m vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMc3 chgb p1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ NOR
XMc4 chgb preset vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ NOR
XMc5 chg chgb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMc6 chg chgb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ inverter
XMs1 shrb p2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMs2 shrb presetb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMs3 shrb p2 shrb_m vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMs4 shrb_m presetb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMs5 shr shrb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMs6 shr shrb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ inverter

* SWITCHED-CAPACITOR CMFB
* Cs/Cc = 1/2. The charge phase runs in p1 and through PRESET, the sharing phase in p2 once
* PRESET is low. During PRESET vctl is tied to its live reference, so the loop starts settled.
XCcp outp vctl sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 $ Cc, 80 fF
XCcn outn vctl sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 $ Cc, 80 fF
XCsp sap sbp sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ Cs, 40 fF
XCsn san sbn sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ Cs, 40 fF
XMa1n sap chg vcm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs to VCM
XMa1p sap chgb vcm vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs to VCM
XMa2n san chg vcm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs to VCM
XMa2p san chgb vcm vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs to VCM
XMb1n sbp chg vref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs to reference
XMb1p sbp chgb vref vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs to reference
XMb2n sbn chg vref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs to reference
XMb2p sbn chgb vref vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs to reference
XMc1n sap shr outp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs across Cc
XMc1p sap shrb outp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs across Cc
XMc2n san shr outn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs across Cc
XMc2p san shrb outn vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs across Cc
XMd1n sbp shr vctl vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs across Cc
XMd1p sbp shrb vctl vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs across Cc
XMd2n sbn shr vctl vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs across Cc
XMd2p sbn shrb vctl vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs across Cc
XMe1n vctl preset vref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preset of vctl
XMe1p vctl presetb vref vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preset of vctl

* POWER-DOWN
XMpd1 vctl pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loads off
XMpd2 vref pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica and bias sources off
XMpd3 ib pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair and sinks off
XMpd4 vbp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode gate to a rail
XMpd5 vbn pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode gate to a rail

.ends
