.subckt brolift_clkgen phi1 phi2 pd p1 p1b p1e p1eb p2 p2b p2e p2eb cka ckb vdda vssa

* PD INVERTER
XMpdp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives six gates
XMpdn pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, drives six gates

* SLEEP RAILS
* Drivers whose output is low in PD take their PMOS source from vddg, and drivers whose output is
* high take their NMOS source from vssg. Both rails are cut in PD, which leaves each output on its
* conducting device and removes the 22 uA that the drivers leaked at ff and 125 C.
XMhdr vddg pd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ high Vt header, carries the driver edges, a few tens of nA when off
XMftr vssg pdb vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ footer, L = 0.3 for lower leakage when off
XCdg vddg vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF supplies the driver edges ahead of the header
XCsg vdda vssg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF supplies the driver edges ahead of the footer

* PHASE 1
XMa1pa a1 phi1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gates the bench phase with PD, minimum size
XMa1pb a1 pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gates the bench phase with PD, minimum size
XMa1na a1 phi1 Ma1_x vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gates the bench phase with PD, minimum size
XMa1nb Ma1_x pdb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gates the bench phase with PD, minimum size
XMb1p b1 a1 vddg vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the early, delay and comparator branches
XMb1n b1 a1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the early, delay and comparator branches
XMd11p d11 b1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ early-phase predriver
XMd11n d11 b1 vssg vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ early-phase predriver
XMseb1p p1eb b1 vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ final driver, about 0.5 pF of switch gates
XMseb1n p1eb b1 vssg vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ final driver, about 0.5 pF of switch gates
XMse1p p1e d11 vddg vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ final driver, about 0.5 pF of switch gates
XMse1n p1e d11 vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ final driver, about 0.5 pF of switch gates
* Two slow inverters hold the late phase about 0.6 ns behind the early one.
XMd21p d21 d11 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 0.25 sets the late-phase delay
XMd21n d21 d11 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L = 0.25 sets the late-phase delay
XMd31p d31 d21 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 0.25 sets the late-phase delay
XMd31n d31 d21 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L = 0.25 sets the late-phase delay
XMd41p d41 d31 vddg vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ predriver of the late complement
XMd41n d41 d31 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ predriver of the late complement
XMs1p p1 d31 vddg vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ final driver, about 0.5 pF of switch gates
XMs1n p1 d31 vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ final driver, about 0.5 pF of switch gates
XMsb1p p1b d41 vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ final driver, about 0.5 pF of switch gates
XMsb1n p1b d41 vssg vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ final driver, about 0.5 pF of switch gates
* Comparators evaluate from the early fall to the next early rise, and rest in PD.
XMc1pa Mc1_x b1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ comparator clock gate, PMOS stack widened for equal edges
XMc1pb c1 pd Mc1_x vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ comparator clock gate, PMOS stack widened for equal edges
XMc1na c1 b1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ comparator clock gate, PMOS stack widened for equal edges
XMc1nb c1 pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ comparator clock gate, PMOS stack widened for equal edges
XMci1p ci1 c1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ comparator clock predriver
XMci1n ci1 c1 vssg vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ comparator clock predriver
XMco1p cka ci1 vddg vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drives up to twelve StrongARM clock gates
XMco1n cka ci1 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives up to twelve StrongARM clock gates

* PHASE 2
XMa2pa a2 phi2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gates the bench phase with PD, minimum size
XMa2pb a2 pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gates the bench phase with PD, minimum size
XMa2na a2 phi2 Ma2_x vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gates the bench phase with PD, minimum size
XMa2nb Ma2_x pdb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gates the bench phase with PD, minimum size
XMb2p b2 a2 vddg vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the early, delay and comparator branches
XMb2n b2 a2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the early, delay and comparator branches
XMd12p d12 b2 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ early-phase predriver
XMd12n d12 b2 vssg vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ early-phase predriver
XMseb2p p2eb b2 vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ final driver, about 0.5 pF of switch gates
XMseb2n p2eb b2 vssg vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ final driver, about 0.5 pF of switch gates
XMse2p p2e d12 vddg vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ final driver, about 0.5 pF of switch gates
XMse2n p2e d12 vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ final driver, about 0.5 pF of switch gates
* Two slow inverters hold the late phase about 0.6 ns behind the early one.
XMd22p d22 d12 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 0.25 sets the late-phase delay
XMd22n d22 d12 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L = 0.25 sets the late-phase delay
XMd32p d32 d22 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 0.25 sets the late-phase delay
XMd32n d32 d22 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L = 0.25 sets the late-phase delay
XMd42p d42 d32 vddg vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ predriver of the late complement
XMd42n d42 d32 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ predriver of the late complement
XMs2p p2 d32 vddg vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ final driver, about 0.5 pF of switch gates
XMs2n p2 d32 vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ final driver, about 0.5 pF of switch gates
XMsb2p p2b d42 vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ final driver, about 0.5 pF of switch gates
XMsb2n p2b d42 vssg vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ final driver, about 0.5 pF of switch gates
* Comparators evaluate from the early fall to the next early rise, and rest in PD.
XMc2pa Mc2_x b2 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ comparator clock gate, PMOS stack widened for equal edges
XMc2pb c2 pd Mc2_x vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ comparator clock gate, PMOS stack widened for equal edges
XMc2na c2 b2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ comparator clock gate, PMOS stack widened for equal edges
XMc2nb c2 pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ comparator clock gate, PMOS stack widened for equal edges
XMci2p ci2 c2 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ comparator clock predriver
XMci2n ci2 c2 vssg vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ comparator clock predriver
XMco2p ckb ci2 vddg vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drives up to twelve StrongARM clock gates
XMco2n ckb ci2 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives up to twelve StrongARM clock gates

.ends
