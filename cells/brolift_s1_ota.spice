.subckt brolift_s1_ota inp inn outp outn senp senn vcm vsum vctl vref p1 p2 preset pd ib vdda vssa

* INPUT PAIR, TAIL AND NMOS CASCODES
* The tail fixes the pair current. The summing nodes are the pair's gates, and in p2 their
* common mode is held by charge, so the input common mode moves it by about 37 mV either way.
* The tail's headroom is the threshold step between the regular-Vt reference XMbias and the
* low-Vt pair, 45 to 140 mV over the corners and the input common mode.
XM1 xn inp xs vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=8.7 as=8.7 pd=63.5 ps=63.5 $ about 20 IB from the tail, moderate inversion at 125 C
XM2 xp inn xs vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=8.7 as=8.7 pd=63.5 ps=63.5 $ matched to XM1
* The tail is netlisted as the eight units of its layout, for the kit's binned models.
XMt1 xs vsum vssa vssa sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 ad=2.54 as=2.54 pd=18.08 ps=18.08 $ tail unit, eight make 140 um, 47 units of XMbias for 40 to 50 IB at its low Vds
XMt2 xs vsum vssa vssa sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 ad=2.54 as=2.54 pd=18.08 ps=18.08 $ tail unit
XMt3 xs vsum vssa vssa sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 ad=2.54 as=2.54 pd=18.08 ps=18.08 $ tail unit
XMt4 xs vsum vssa vssa sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 ad=2.54 as=2.54 pd=18.08 ps=18.08 $ tail unit
XMt5 xs vsum vssa vssa sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 ad=2.54 as=2.54 pd=18.08 ps=18.08 $ tail unit
XMt6 xs vsum vssa vssa sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 ad=2.54 as=2.54 pd=18.08 ps=18.08 $ tail unit
XMt7 xs vsum vssa vssa sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 ad=2.54 as=2.54 pd=18.08 ps=18.08 $ tail unit
XMt8 xs vsum vssa vssa sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 ad=2.54 as=2.54 pd=18.08 ps=18.08 $ tail unit
XM3 outn ib xn vssa sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=5.22 as=5.22 pd=38.9 ps=38.9 $ short, sets roughly half of the output resistance
XM4 outp ib xp vssa sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=5.22 as=5.22 pd=38.9 ps=38.9 $ matched to XM3

* GAIN SETTING
* The cascodes alone give 41 to 42 dB at tt and ss_cold. This poly resistor across the outputs
* brings A0 to about 38 dB there and narrows its spread over temperature, which keeps G1 clear of 3.9.
* It is split in two equal halves, whose middle cmx is the output common mode for the reference loop.
XRsha outp cmx vssa sky130_fd_pr__res_high_po w=0.35 l=203 $ about 200 kohm, half of the 400 kohm across the outputs
XRshb cmx outn vssa sky130_fd_pr__res_high_po w=0.35 l=203 $ matched to XRsha

* PMOS CASCODES AND LOADS
XM5 outn vbp yn vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=14.5 as=14.5 pd=105.8 ps=105.8 $ wide, Vsd near 0.15 V at the top of the swing
XM6 outp vbp yp vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=14.5 as=14.5 pd=105.8 ps=105.8 $ matched to XM5
XM7 yn vctl vh vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=14.5 as=14.5 pd=105.8 ps=105.8 $ load, ten units of XMref, wide for moderate inversion at 125 C
XM8 yp vctl vh vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=14.5 as=14.5 pd=105.8 ps=105.8 $ matched to XM7

* BIAS
* XMbias takes IB and its gate vsum is the summing-node reference. XRn and XMbc hold its drain
* near the pair's drains, because the 0.15 um devices change their current strongly with Vds.
* The sink current times XRp sets the drain of XM7 the same way. Both drops rise with
* temperature like Vdsat. XMref is a plain diode, because a low-Vt PMOS at 125 C has too little
* Vsg to stack a cascode on it, so it only gives the reference loop its start value.
XRn ib vsum vssa sky130_fd_pr__res_high_po w=0.69 l=45 $ 21 kohm, 0.19 V at IB
XMbc vsum ib xb vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ copy of XM3 at its current density
XMbias xb vsum vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ regular Vt, twice the pair's current density, sets the tail's headroom
XMsinkr sr vsum vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2 to 3 IB into the load replica
XMsinkrc vrd ib sr vssa sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.15 ad=2.09 as=2.09 pd=15.0 ps=15.0 $ copy of XM3
XMref vrd vrd vhr vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ XM7 over 10 at about twice its current density, its gate is the start value of the CMFB reference
XMsinkp sp2 vsum vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2 to 3 IB into the PMOS cascode bias, which the output kicks
XMsinkpc vbp ib sp2 vssa sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.15 ad=2.09 as=2.09 pd=15.0 ps=15.0 $ copy of XM3
XRp vpb vbp vssa sky130_fd_pr__res_high_po w=0.69 l=28 $ 13.5 kohm, 0.24 V at 2 IB
XMpb vpb vpb vhr vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ XM5 over 5 in width, so vbp sits about one drop below its Vsg
XCsum vsum vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF, holds vsum against the kick of the summing-node switches

* REFERENCE LOOP
* The replica diode misses the load current by tens of percent, because its Vsd is its Vsg and
* the loads' own Vsd moves with the corner. A slow amplifier therefore moves
* the CMFB reference until the output common mode is VCM where stage 2 samples. Chs tracks the
* middle of the output resistor in the sharing phase and holds its last value, and in the next
* charge phase the amplifier integrates that value against VCM onto Cref and the load gates, which
* are joined then. In the sharing phase its input sits on VCM. Integrating the live common mode
* instead nulled its average over the amplify phase, which missed the end value by up to 16 mV.
* PRESET starts the reference from the replica diode.
XMes1 hs shr cmx vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracks the output common mode in the sharing phase
XMes2 hs shrb cmx vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracks the output common mode in the sharing phase
XMes7 hs preset vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ held value starts at VCM
XMes8 hs presetb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ held value starts at VCM
XChs hs vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF, three times the amplifier's gate
XMes3 ein chg hs vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ held value to the amplifier in the charge phase
XMes4 ein chgb hs vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ held value to the amplifier in the charge phase
XMes5 ein shr vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input on VCM in the sharing phase, so no current flows
XMes6 ein shrb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input on VCM in the sharing phase, so no current flows
XMea1 ea1 ein et vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, strong inversion for a wide linear range and a small offset
XMea2 vref vcm et vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMea1
XMep1 ea1 ea1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.6 as=18.6 pd=128.6 ps=128.6 $ mirror diode, wide and on VDDA so the output reaches 0.12 V under VDDA at ff_hot, long for a high output resistance
XMep2 vref ea1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.6 as=18.6 pd=128.6 ps=128.6 $ matched to XMep1
XMet1 etm vsum vssa vssa sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18 $ IB/4 from vsum with XMet2, off in PD, sets the integration step
XMet2 et vsum etm vssa sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18 $ stacked on XMet1, so the step offset is that of a device three times the area
XCref vref vdda sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, holds the reference while the load gates are away in p2
XMst1 vref preset vrd vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start value in PRESET
XMst2 vref presetb vrd vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start value in PRESET

* CONTROL LOGIC
* L = 0.25 um for low leakage in power-down at 125 C.
XMi1 pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMi2 pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ inverter
XMi3 presetb preset vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMi4 presetb preset vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ inverter
XMc1 chgb_m p1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMc2 chgb preset chgb_m vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, series pull-up
XMc3 chgb p1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ NOR
XMc4 chgb preset vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ NOR
XMc5 chg chgb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMc6 chg chgb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ inverter
XMs1 shrb p2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMs2 shrb presetb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XMs3 shrb p2 shrb_m vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMs4 shrb_m presetb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, series pull-down
XMs5 shr shrb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMs6 shr shrb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ inverter

* SWITCHED-CAPACITOR CMFB
* Cs/Cc = 1/2. The charge phase runs in p1 and through PRESET, the sharing phase in p2 once
* PRESET is low. vctl is also tied to its live reference in the charge phase, while the outputs
* sit at VCM, so every p2 starts from the same CMFB state. Averaging over periods instead would
* take about ten periods to absorb the replica error of XMref, and the summing nodes would carry
* that common-mode error into vsum.
* Every switch here passes a level near mid-rail, so all are low-Vt transmission gates, which
* still conduct at 1.62 V and -40 C.
XCcp senp vctl sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 $ Cc, 80 fF
XCcn senn vctl sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 $ Cc, 80 fF
XCsp sap sbp sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ Cs, 40 fF
XCsn san sbn sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ Cs, 40 fF
XMa1n sap chg vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs to VCM, minimum, 40 fF settles in 1 ns
XMa1p sap chgb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs to VCM, minimum, 40 fF settles in 1 ns
XMa2n san chg vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs to VCM, minimum, 40 fF settles in 1 ns
XMa2p san chgb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs to VCM, minimum, 40 fF settles in 1 ns
XMb1n sbp chg vref vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs to reference, minimum
XMb1p sbp chgb vref vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs to reference, minimum
XMb2n sbn chg vref vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs to reference, minimum
XMb2p sbn chgb vref vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs to reference, minimum
XMc1n sap shr senp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs across Cc, minimum
XMc1p sap shrb senp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs across Cc, minimum
XMc2n san shr senn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs across Cc, minimum
XMc2p san shrb senn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs across Cc, minimum
XMd1n sbp shr vctl vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs across Cc, minimum
XMd1p sbp shrb vctl vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs across Cc, minimum
XMd2n sbn shr vctl vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs across Cc, minimum
XMd2p sbn shrb vctl vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Cs across Cc, minimum
XMe1n vctl chg vref vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets vctl in p1 and PRESET, minimum
XMe1p vctl chgb vref vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets vctl in p1 and PRESET, minimum

* POWER-DOWN
* The low-Vt PMOS devices still conduct at 125 C with their gates at VDDA, so regular-Vt headers
* cut their supply in PD. The replicas get their own header, because in PD their gates and drains
* are pulled to VDDA and would feed the load supply through their channels. Both headers have
* L = 0.25 um, where the off current at 125 C is several thousand times lower than at 0.15 um.
* The load header drops 7 to 8 mV at tt and ff_hot with the loads at the tail's current.
* Both are netlisted as the 30 um fingers of their layout, ten and two, because the kit's
* binned models have no bin for a single 300 um finger.
XMhd1 vh pd vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=0.25 ad=4.35 as=4.35 pd=30.2 ps=30.2 $ load header finger, ten make 300 um
XMhd2 vh pd vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=0.25 ad=4.35 as=4.35 pd=30.2 ps=30.2 $ load header finger
XMhd3 vh pd vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=0.25 ad=4.35 as=4.35 pd=30.2 ps=30.2 $ load header finger
XMhd4 vh pd vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=0.25 ad=4.35 as=4.35 pd=30.2 ps=30.2 $ load header finger
XMhd5 vh pd vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=0.25 ad=4.35 as=4.35 pd=30.2 ps=30.2 $ load header finger
XMhd6 vh pd vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=0.25 ad=4.35 as=4.35 pd=30.2 ps=30.2 $ load header finger
XMhd7 vh pd vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=0.25 ad=4.35 as=4.35 pd=30.2 ps=30.2 $ load header finger
XMhd8 vh pd vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=0.25 ad=4.35 as=4.35 pd=30.2 ps=30.2 $ load header finger
XMhd9 vh pd vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=0.25 ad=4.35 as=4.35 pd=30.2 ps=30.2 $ load header finger
XMhd10 vh pd vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=0.25 ad=4.35 as=4.35 pd=30.2 ps=30.2 $ load header finger
XMhdr1 vhr pd vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=0.25 ad=4.35 as=4.35 pd=30.2 ps=30.2 $ replica header finger, two make XMhd over 5
XMhdr2 vhr pd vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=0.25 ad=4.35 as=4.35 pd=30.2 ps=30.2 $ replica header finger
XMpd1 vctl pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ loads off, long for little leakage onto vctl
XMpd2 vrd pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica and bias sources off
XMpd6 vref pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reference off, long for little leakage onto Cref
XMpd3 vsum pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair and sinks off
XMpd4 vbp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode gate to a rail
XMpd5 ib pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode gate to a rail

.ends
