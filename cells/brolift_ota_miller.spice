.subckt brolift_ota_miller inp inn outp outn cmo cmi vsum vcm s sb a ab preset pd ib vdda vssa csample=250e-15

* SCALE
* Every current, width and capacitance follows k, which is 1 at 250 fF of sampling
* capacitance. The 110 fF offset covers the comparator and wire load that does not shrink.
.param k = {(csample + 110e-15)/360e-15}
.param wtail = {19.2*k}
.param win = {30*k}
.param ldio = {2/k}
.param wcs = {6.75*k}
.param wsrc = {72*k}
.param wcc = {sqrt(90*k) - 0.15}
.param lrz = {20/k}
.param wcm = {sqrt(20*k) - 0.15}
.param wcsw = {sqrt(10*k) - 0.15}

* BIAS
XMbias ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes IB
XMnbp vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies IB into the PMOS reference
XMpbias vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference density for the tail
XMtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w={wtail} l=1 ad={0.29*wtail} as={0.29*wtail} pd={2*wtail+0.58} ps={2*wtail+0.58} $ 2.4 IB at k = 1

* SOURCE REFERENCE
* A sixth of XMcsp, driven from the first-stage output, sets vbq one source Vsg below VDDA
* at exactly the second-stage current. The CMFB references vbq, so the output common mode
* needs no correction for the ratio error between the diode load and XMcsp, which reached
* 70 mV at ff and 125 C when the sources followed IB.
XMrcs vbq d1p vssa vssa sky130_fd_pr__nfet_01v8 w={wcs/6} l=1 ad={0.29*wcs/6} as={0.29*wcs/6} pd={wcs/3+0.58} ps={wcs/3+0.58} $ a sixth of XMcsp
XMrdm vssa d1n vssa vssa sky130_fd_pr__nfet_01v8 w={wcs/6} l=1 ad={0.29*wcs/6} as={0.29*wcs/6} pd={wcs/3+0.58} ps={wcs/3+0.58} $ gate load on d1n to match XMrcs
XMpbq vbq vbq vdda vdda sky130_fd_pr__pfet_01v8 w={wsrc/6} l=1 ad={0.29*wsrc/6} as={0.29*wsrc/6} pd={wsrc/3+0.58} ps={wsrc/3+0.58} $ a sixth of XMsrcp

* SUMMING-NODE REFERENCE
* vsum sits one input-pair Vsg and one IB*R drop below VDDA, so the tail keeps a Vsd that
* grows with temperature like its own Vdsat.
XRh vdda hsum vssa sky130_fd_pr__res_high_po_0p35 l=70 $ 60 kohm, 0.27 V at IB/2 and tt
XMrep vsum vsum hsum vdda sky130_fd_pr__pfet_01v8_lvt w=12.5 l=1 ad=3.63 as=3.63 pd=25.58 ps=25.58 $ input-pair density at IB/2
XMnrep vsum ib vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ IB/2
XCsum vsum vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF against the summing-node switch kick

* INPUT PAIR
XMinp d1p inp tail vdda sky130_fd_pr__pfet_01v8_lvt w={win} l=1 ad={0.29*win} as={0.29*win} pd={2*win+0.58} ps={2*win+0.58} $ wide for gm/Id near 13 at 12 uA, short of a large summing-node load
XMinn d1n inn tail vdda sky130_fd_pr__pfet_01v8_lvt w={win} l=1 ad={0.29*win} as={0.29*win} pd={2*win+0.58} ps={2*win+0.58} $ matched to XMinp

* FIRST-STAGE LOAD
* A diode with a cross-coupled pair of 0.92 its size. The common mode sees two diodes and is
* fixed one Vgs above VSSA, so only the second stage needs common-mode feedback, and the
* second stage is a plain mirror of the diode. The devices are long and narrow, so their
* current mismatch stays near 1% and the cross pair never latches.
XMdiop d1p d1p vssa vssa sky130_fd_pr__nfet_01v8 w=1 l={ldio} ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong inversion, Vgs near 0.9 V, 6.3 uA at k = 1
XMdion d1n d1n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l={ldio} ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMdiop
XMxp d1p d1n vssa vssa sky130_fd_pr__nfet_01v8 w=0.92 l={ldio} ad=0.27 as=0.27 pd=2.42 ps=2.42 $ 0.92 of the diode for a first-stage gain near 28
XMxn d1n d1p vssa vssa sky130_fd_pr__nfet_01v8 w=0.92 l={ldio} ad=0.27 as=0.27 pd=2.42 ps=2.42 $ matched to XMxp

* SECOND STAGE
XMcsp outp d1p vssa vssa sky130_fd_pr__nfet_01v8 w={wcs} l=1 ad={0.29*wcs} as={0.29*wcs} pd={2*wcs+0.58} ps={2*wcs+0.58} $ 13.5 diodes, 85 uA at k = 1, short for a high second pole
XMcsn outn d1n vssa vssa sky130_fd_pr__nfet_01v8 w={wcs} l=1 ad={0.29*wcs} as={0.29*wcs} pd={2*wcs+0.58} ps={2*wcs+0.58} $ matched to XMcsp
XMsrcp outp cmi vdda vdda sky130_fd_pr__pfet_01v8 w={wsrc} l=1 ad={0.29*wsrc} as={0.29*wsrc} pd={2*wsrc+0.58} ps={2*wsrc+0.58} $ 85 uA at k = 1, Vsd near 0.3 V at the top of the swing
XMsrcn outn cmi vdda vdda sky130_fd_pr__pfet_01v8 w={wsrc} l=1 ad={0.29*wsrc} as={0.29*wsrc} pd={2*wsrc+0.58} ps={2*wsrc+0.58} $ matched to XMsrcp

* MILLER COMPENSATION
XCcp d1p zp sky130_fd_pr__cap_mim_m3_1 w={wcc} l={wcc} $ 180 fF at k = 1
XCcn d1n zn sky130_fd_pr__cap_mim_m3_1 w={wcc} l={wcc} $ matched to XCcp
XRzp zp outp vssa sky130_fd_pr__res_high_po_1p41 l={lrz} $ 4.7 kohm, about 2.3/gm of the second stage, puts the zero in the left half-plane
XRzn zn outn vssa sky130_fd_pr__res_high_po_1p41 l={lrz} $ matched to XRzp

* CONTROL LOGIC
XMi1 pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, drives four gates
XMi2 pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMi3 presetb preset vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, drives the preset switches
XMi4 presetb preset vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMc1 chgbm s vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR series pull-up, twice the width
XMc2 chgb preset chgbm vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR series pull-up
XMc3 chgb s vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down, minimum
XMc4 chgb preset vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down, minimum
XMc5 chg chgb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, drives four CMFB gates
XMc6 chg chgb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMs1 shrb a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up, minimum
XMs2 shrb presetb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up, minimum
XMs3 shrb a shrbm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND series pull-down
XMs4 shrbm presetb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND series pull-down
XMs5 shr shrb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, drives four CMFB gates
XMs6 shr shrb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter

* SWITCHED-CAPACITOR CMFB
* Cs/Cc = 1/2. Cs is charged to VCM - v(vbq) while the stage samples and through PRESET, and
* shared with Cc while it amplifies. PRESET holds both outputs at VCM and cmo at v(vbq), so
* the loop starts settled when PRESET falls. The control node leaves the cell as cmo and
* comes back to the source gates as cmi. The parent joins them, and the loop bench breaks
* the common-mode loop there.
XCcmp outp cmo sky130_fd_pr__cap_mim_m3_1 w={wcm} l={wcm} $ Cc, 40 fF at k = 1
XCcmn outn cmo sky130_fd_pr__cap_mim_m3_1 w={wcm} l={wcm} $ matched to XCcmp
XCsp sap sbp sky130_fd_pr__cap_mim_m3_1 w={wcsw} l={wcsw} $ Cs, 20 fF at k = 1
XCsn san sbn sky130_fd_pr__cap_mim_m3_1 w={wcsw} l={wcsw} $ matched to XCsp
XMa1n sap chg vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ low Vt, gate area equal to the PMOS so injection cancels
XMa1p sap chgb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ low Vt, conducts near VCM at ss and -40 C
XMa2n san chg vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ same as XMa1n
XMa2p san chgb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ same as XMa1p
XMb1n sbp chg vbq vssa sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ same as XMa1n
XMb1p sbp chgb vbq vdda sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ same as XMa1p
XMb2n sbn chg vbq vssa sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ same as XMa1n
XMb2p sbn chgb vbq vdda sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ same as XMa1p
XMc1n sap shr outp vssa sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ same as XMa1n
XMc1p sap shrb outp vdda sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ same as XMa1p
XMc2n san shr outn vssa sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ same as XMa1n
XMc2p san shrb outn vdda sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ same as XMa1p
XMd1n sbp shr cmo vssa sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ same as XMa1n
XMd1p sbp shrb cmo vdda sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ same as XMa1p
XMd2n sbn shr cmo vssa sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ same as XMa1n
XMd2p sbn shrb cmo vdda sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ same as XMa1p

* OUTPUT RESET AND PRESET
* The outputs are shorted while the stage samples, so the amplify phase starts from zero
* instead of from the offset times A0.
XMshn outp s outn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt, 4 um for about 1.5 kohm at mid-rail
XMshp outp sb outn vdda sky130_fd_pr__pfet_01v8_lvt w=1.7 l=0.35 ad=0.49 as=0.49 pd=3.98 ps=3.98 $ low Vt, gate area equal to the NMOS
XMpr1n outp preset vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt, same as XMshn
XMpr1p outp presetb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1.7 l=0.35 ad=0.49 as=0.49 pd=3.98 ps=3.98 $ low Vt, same as XMshp
XMpr2n outn preset vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt, same as XMshn
XMpr2p outn presetb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1.7 l=0.35 ad=0.49 as=0.49 pd=3.98 ps=3.98 $ low Vt, same as XMshp
XMpr3n cmo preset vbq vssa sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ low Vt, same as XMa1n
XMpr3p cmo presetb vbq vdda sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ low Vt, same as XMa1p

* POWER-DOWN
* PRESET is high in power-down, so the outputs rest at VCM and cmo follows vbq to VDDA.
XMpd1 ib pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks off
XMpd2 vbp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail off
XMpd3 d1p pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ second stage off
XMpd4 d1n pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ second stage off
XMpd6 vbq pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ sources off
XMpd5 vsum pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ replica off, no path through XRh

Cw1 outp vssa 10f $ wire
Cw2 outn vssa 10f $ wire
Cw3 d1p vssa 5f $ wire
Cw4 d1n vssa 5f $ wire
.ends brolift_ota_miller
