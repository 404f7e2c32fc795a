.subckt brolift_mdac15_array inp inn sump sumn outp outn vsum vrefp vrefn vcm s sb se seb a ab dh dl vdda vssa csample=250e-15

* UNIT SIZE
* Cs and Cf are four units each, a unit being csample/8 (31 fF for stage 2, 7.5 fF for
* stages 4 to 7).
.param wu = {sqrt(csample/16e-15) - 0.15}

* CAPACITORS
XCsp0 sump bsp sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu} $ one of four units, csample/8
XCsp1 sump bsp sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu} $ unit
XCsp2 sump bsp sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu} $ unit
XCsp3 sump bsp sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu} $ unit
XCfp0 sump bfp sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu} $ unit
XCfp1 sump bfp sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu} $ unit
XCfp2 sump bfp sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu} $ unit
XCfp3 sump bfp sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu} $ unit
XCsn0 sumn bsn sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu} $ unit
XCsn1 sumn bsn sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu} $ unit
XCsn2 sumn bsn sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu} $ unit
XCsn3 sumn bsn sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu} $ unit
XCfn0 sumn bfn sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu} $ unit
XCfn1 sumn bfn sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu} $ unit
XCfn2 sumn bfn sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu} $ unit
XCfn3 sumn bfn sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu} $ unit

* SAMPLING
* Both capacitors track the input while s is high. The summing node is released first, by
* se, so the charge that is held does not depend on the input.
XMinspn bsp s inp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt, about 3 kohm at mid-rail even at ss, 1.62 V and -40 C
XMinspp bsp sb inp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt, covers the upper half of the range
XMinfpn bfp s inp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMinspn
XMinfpp bfp sb inp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt, covers the upper half of the range
XMinsnn bsn s inn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMinspn
XMinsnp bsn sb inn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt, covers the upper half of the range
XMinfnn bfn s inn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMinspn
XMinfnp bfn sb inn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt, covers the upper half of the range
XMsumpn sump se vsum vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its charge injection is common mode and 12 kohm settles in 3 ns
XMsumpp sump seb vsum vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt, covers the upper half of the range
XMsumnn sumn se vsum vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMsumpn
XMsumnp sumn seb vsum vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt, covers the upper half of the range

* FLIP AROUND
XMflppn bfp a outp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3 kohm in series with Cf at ss, its pole far above the loop bandwidth
XMflppp bfp ab outp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt, covers the upper half of the range
XMflpnn bfn a outn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMflppn
XMflpnp bfn ab outn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt, covers the upper half of the range

* DAC
* D = dh + dl - 1 picks VREFP, VCM or VREFN for the bottom of Cs, only while a is high.
XMuppn bsp up vrefp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3 kohm at ss, settles against Cs in 2 ns
XMuppp bsp upb vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt, covers the upper half of the range
XMupnn bsn up vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMuppn
XMupnp bsn upb vrefn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt, covers the upper half of the range
XMmidpn bsp mid vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMuppn
XMmidpp bsp midb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt, covers the upper half of the range
XMmidnn bsn mid vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMuppn
XMmidnp bsn midb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt, covers the upper half of the range
XMdnpn bsp dn vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMuppn
XMdnpp bsp dnb vrefn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt, covers the upper half of the range
XMdnnn bsn dn vrefp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMuppn
XMdnnp bsn dnb vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt, covers the upper half of the range

* DECODE
XMihp dhb dh vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two switch gates
XMihn dhb dh vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two switch gates
XMilp dlb dl vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two switch gates
XMiln dlb dl vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two switch gates
XMgup0 upb a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
XMgup1 upb dh vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
XMgun0 upb a gux0 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-down, 2 high
XMgun1 gux0 dh vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-down, 2 high
XMbup up upb vdda vdda sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ drives two wide switch gates, about 60 fF
XMbun up upb vssa vssa sky130_fd_pr__nfet_01v8 w=2.25 l=0.25 ad=0.652 as=0.652 pd=5.08 ps=5.08 $ drives two wide switch gates, about 60 fF
XMgmp0 midb a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
XMgmp1 midb dl vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
XMgmp2 midb dhb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
XMgmn0 midb a gmx0 vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pull-down, 3 high
XMgmn1 gmx0 dl gmx1 vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pull-down, 3 high
XMgmn2 gmx1 dhb vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pull-down, 3 high
XMbmp mid midb vdda vdda sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ drives two wide switch gates, about 60 fF
XMbmn mid midb vssa vssa sky130_fd_pr__nfet_01v8 w=2.25 l=0.25 ad=0.652 as=0.652 pd=5.08 ps=5.08 $ drives two wide switch gates, about 60 fF
XMgdp0 dnb a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
XMgdp1 dnb dlb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
XMgdp2 dnb dhb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
XMgdn0 dnb a gdx0 vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pull-down, 3 high
XMgdn1 gdx0 dlb gdx1 vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pull-down, 3 high
XMgdn2 gdx1 dhb vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pull-down, 3 high
XMbdp dn dnb vdda vdda sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ drives two wide switch gates, about 60 fF
XMbdn dn dnb vssa vssa sky130_fd_pr__nfet_01v8 w=2.25 l=0.25 ad=0.652 as=0.652 pd=5.08 ps=5.08 $ drives two wide switch gates, about 60 fF

Cw1 sump vssa 5f $ wire
Cw2 sumn vssa 5f $ wire
Cw3 bsp vssa 4f $ wire
Cw4 bsn vssa 4f $ wire
Cw5 bfp vssa 4f $ wire
Cw6 bfn vssa 4f $ wire
.ends brolift_mdac15_array
