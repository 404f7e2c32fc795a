.subckt brolift_ota_miller inp inn outp outn cmo cmi vsum vcm s sb a ab preset pd ib vdda vssa csample=250e-15

* SCALE
* Every current, width and the Miller capacitance follow k, which is 1 at 250 fF of sampling
* capacitance. The 60 fF offset covers the comparator and wire load that does not shrink.
.param k = {(csample + 60e-15)/310e-15}
.param wtail = {9.6*k}
.param win = {16*k}
.param wdio = {1.6*k}
.param wcross = {1.44*k}
.param wcs = {10*k}
.param wsrc = {16*k}
.param wcc = {sqrt(90*k) - 0.15}
.param lrz = {4/k}

* BIAS
XMbias ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes IB
XMnbp vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies IB into the PMOS reference
XMpbias vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference density for the tail and the sources
XMtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w={wtail} l=0.5 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58} $ 2.4 IB at k = 1

* SUMMING-NODE REFERENCE
* vsum sits one input-pair Vsg and one IB*R drop below VDDA, so the tail keeps a Vsd that
* grows with temperature like its own Vdsat.
XRh vdda hsum vssa sky130_fd_pr__res_high_po_0p35 l=24 $ 60 kohm, 0.3 V at IB/2 and tt
XMrep vsum vsum hsum vdda sky130_fd_pr__pfet_01v8_lvt w=6.7 l=1 ad=1.94 as=1.94 pd=14.58 ps=14.58 $ input-pair density at IB/2
XMnrep vsum ib vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ IB/2
XCsum vsum vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF against the summing-node switch kick

* INPUT PAIR
XMinp d1p inp tail vdda sky130_fd_pr__pfet_01v8_lvt w={win} l=1 ad={0.29*win} as={0.29*win} pd={2*win+0.58} ps={2*win+0.58} $ wide, weak inversion for gm/Id near 20
XMinn d1n inn tail vdda sky130_fd_pr__pfet_01v8_lvt w={win} l=1 ad={0.29*win} as={0.29*win} pd={2*win+0.58} ps={2*win+0.58} $ matched to XMinp

* FIRST-STAGE LOAD
* A diode with a cross-coupled pair of 0.9 its size. The common mode sees two diodes and is
* fixed one Vgs above VSSA, so only the second stage needs common-mode feedback, and the
* second stage is a plain mirror of the diode.
XMdiop d1p d1p vssa vssa sky130_fd_pr__nfet_01v8 w={wdio} l=1 ad={0.29*wdio} as={0.29*wdio} pd={2*wdio+0.58} ps={2*wdio+0.58} $ sets the first-stage common mode
XMdion d1n d1n vssa vssa sky130_fd_pr__nfet_01v8 w={wdio} l=1 ad={0.29*wdio} as={0.29*wdio} pd={2*wdio+0.58} ps={2*wdio+0.58} $ matched to XMdiop
XMxp d1p d1n vssa vssa sky130_fd_pr__nfet_01v8 w={wcross} l=1 ad={0.29*wcross} as={0.29*wcross} pd={2*wcross+0.58} ps={2*wcross+0.58} $ 0.9 of the diode, short of a latch with margin for mismatch
XMxn d1n d1p vssa vssa sky130_fd_pr__nfet_01v8 w={wcross} l=1 ad={0.29*wcross} as={0.29*wcross} pd={2*wcross+0.58} ps={2*wcross+0.58} $ matched to XMxp

* SECOND STAGE
XMcsp outp d1p vssa vssa sky130_fd_pr__nfet_01v8 w={wcs} l=1 ad={0.29*wcs} as={0.29*wcs} pd={2*wcs+0.58} ps={2*wcs+0.58} $ 6.3 diodes, 40 uA at k = 1
XMcsn outn d1n vssa vssa sky130_fd_pr__nfet_01v8 w={wcs} l=1 ad={0.29*wcs} as={0.29*wcs} pd={2*wcs+0.58} ps={2*wcs+0.58} $ matched to XMcsp
XMsrcp outp cmi vdda vdda sky130_fd_pr__pfet_01v8 w={wsrc} l=0.5 ad={0.29*wsrc} as={0.29*wsrc} pd={2*wsrc+0.58} ps={2*wsrc+0.58} $ density of XMpbias, Vsd near 0.3 V at the top of the swing
XMsrcn outn cmi vdda vdda sky130_fd_pr__pfet_01v8 w={wsrc} l=0.5 ad={0.29*wsrc} as={0.29*wsrc} pd={2*wsrc+0.58} ps={2*wsrc+0.58} $ matched to XMsrcp

* MILLER COMPENSATION
XCcp d1p zp sky130_fd_pr__cap_mim_m3_1 w={wcc} l={wcc} $ 180 fF at k = 1
XCcn d1n zn sky130_fd_pr__cap_mim_m3_1 w={wcc} l={wcc} $ matched to XCcp
XRzp zp outp vssa sky130_fd_pr__res_high_po_1p41 l={lrz} $ near 1.5/gm of the second stage, tracks it through the bias
XRzn zn outn vssa sky130_fd_pr__res_high_po_1p41 l={lrz} $ matched to XRzp

* CONTROL LOGIC
XMi1 pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2 pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMi3 presetb preset vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi4 presetb preset vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMc1 chgbm s vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc2 chgb preset chgbm vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc3 chgb s vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMc4 chgb preset vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMc5 chg chgb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc6 chg chgb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMs1 shrb a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2 shrb presetb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3 shrb a shrbm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4 shrbm presetb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs5 shr shrb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs6 shr shrb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* SWITCHED-CAPACITOR CMFB
* Cs/Cc = 1/2. Cs is charged to VCM - v(vbp) while the stage samples and through PRESET, and
* shared with Cc while it amplifies. PRESET holds both outputs at VCM and cmo at v(vbp), so
* the loop starts settled when PRESET falls. The control node leaves the cell as cmo and
* comes back to the source gates as cmi. The parent joins them, and the loop bench breaks
* the common-mode loop there.
XCcmp outp cmo sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ Cc, 40 fF
XCcmn outn cmo sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ Cc, 40 fF
XCsp sap sbp sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ Cs, 20 fF
XCsn san sbn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ Cs, 20 fF
XMa1n sap chg vcm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMa1p sap chgb vcm vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMa2n san chg vcm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMa2p san chgb vcm vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMb1n sbp chg vbp vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMb1p sbp chgb vbp vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMb2n sbn chg vbp vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMb2p sbn chgb vbp vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMc1n sap shr outp vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMc1p sap shrb outp vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMc2n san shr outn vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMc2p san shrb outn vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMd1n sbp shr cmo vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMd1p sbp shrb cmo vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMd2n sbn shr cmo vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMd2p sbn shrb cmo vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* OUTPUT RESET AND PRESET
* The outputs are shorted while the stage samples, so the amplify phase starts from zero
* instead of from the offset times A0.
XMshn outp s outn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMshp outp sb outn vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr1n outp preset vcm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpr1p outp presetb vcm vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr2n outn preset vcm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpr2p outn presetb vcm vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr3n cmo preset vbp vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMpr3p cmo presetb vbp vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* POWER-DOWN
* PRESET is high in power-down, so the outputs rest at VCM and cmo follows vbp to VDDA.
XMpd1 ib pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks off
XMpd2 vbp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail and sources off
XMpd3 d1p pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ second stage off
XMpd4 d1n pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ second stage off
XMpd5 vsum pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ replica off, no path through XRh

Cw1 outp vssa 10f $ wire
Cw2 outn vssa 10f $ wire
Cw3 d1p vssa 5f $ wire
Cw4 d1n vssa 5f $ wire
.ends brolift_ota_miller
