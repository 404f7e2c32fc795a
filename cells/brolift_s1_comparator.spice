.subckt brolift_s1_comparator inp inn refp refn vcm p1 p1b p2 ck q qb vdda vssa

* INPUT CAPACITORS
* Each side holds its tap on a capacitor whose top plate is reset to VCM in p2, and tracks its
* input pin in p1, so the latch gates sit at VCM + a(vinp - refp) and VCM + a(vinn - refn).
* The pair then sees the difference of the two differences near VCM, whatever the input common
* mode, instead of comparing one pin with one tap.
XCp gp bp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, a = 0.85 against the gate and switch load
XCn gn bn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matched to XCp

* SWITCHES
* Every switch passes a level between 0.35 and 1.45 V, so all are low-Vt transmission gates.
* The input switches stay on until p1 falls, 0.5 to 1 ns after p1e, so they hold the plates
* through the latch's kick. The taps return only in p2.
* The top-plate reset follows p2 and its first local inverter, the taps the third and fourth,
* so the top plates are released first and the tap switches' charge lands on driven bottom
* plates. The global p2b arrives too late at ss_cold for the reset.
XMdp p2x p2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay inverter
XMdn p2x p2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ delay inverter
XMep p2d p2x vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay inverter
XMen p2d p2x vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ delay inverter
XMfp p2e p2d vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay inverter
XMfn p2e p2d vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ delay inverter
XMhp p2f p2e vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay inverter
XMhn p2f p2e vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ delay inverter
XMip bp p1 inp vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input, wide so the latch's kick on the plate stays small and alike on both sides
XMipp bp p1b inp vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ input, twice the NMOS width for a like resistance
XMin bn p1 inn vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XMip
XMinp bn p1b inn vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XMipp
XMtp bp p2f refp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap
XMtpp bp p2e refp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap
XMtn bn p2f refn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMtp
XMtnp bn p2e refn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMtpp
XMrp gp p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ top-plate reset
XMrpp gp p2x vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ top-plate reset
XMrn gn p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMrp
XMrnp gn p2x vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMrpp

* TAIL
XMtail tail ck vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as in the comparator of the later stages

* INPUT PAIR
XMgp dl gp tail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.4 um2, the pair of the later stages without its reference pair
XMgn dr gn tail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMgp

* REGENERATIVE LATCH
XMnl ol or dl vssa sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 0.3 halves its offset share, which the input gain divides
XMnr or ol dr vssa sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMnl
XMpl ol or vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the losing side to the rail
XMpr or ol vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMpl

* RESET
XMrol ol ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ precharge, resets well inside a half period
XMror or ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ precharge
XMrdl dl ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ clears the memory on the pair drains
XMrdr dr ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ clears the memory on the pair drains

* OUTPUT INVERTERS
* Both latch outputs see the same load whatever the held state, and the low threshold keeps the
* common-mode dip before regeneration away from the SR latch. L = 0.18 um against leakage at 125 C.
XMisn sn ol vssa vssa sky130_fd_pr__nfet_01v8 w=1.8 l=0.18 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ strong pull-down, low threshold
XMisp sn ol vdda vdda sky130_fd_pr__pfet_01v8 w=0.9 l=0.18 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ weak pull-up, low threshold
XMirn rn or vssa vssa sky130_fd_pr__nfet_01v8 w=1.8 l=0.18 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ matched to XMisn
XMirp rn or vdda vdda sky130_fd_pr__pfet_01v8 w=0.9 l=0.18 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ matched to XMisp

* SR LATCH
XMq1 q rn x1 vdda sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ series pull-up, twice the NMOS width
XMq2 x1 qb vdda vdda sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ series pull-up
XMq3 q rn vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives about 10 fF of bit wiring
XMq4 q qb vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ holds q low
XMb1 qb sn x2 vdda sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ mirror of XMq1
XMb2 x2 q vdda vdda sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ mirror of XMq2
XMb3 qb sn vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror of XMq3
XMb4 qb q vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror of XMq4

.ends brolift_s1_comparator
