.subckt brolift_comparator inp inn refp refn ck q qb vdda vssa

* TAIL
XMtail tail ck vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide, for a decision near 0.55 ns at 2 mV

* INPUT AND REFERENCE PAIRS
* The reference pair sits in parallel with the input pair, crossed, so the left branch
* carries inp and refn and the latch compares v(inp)-v(inn) with v(refp)-v(refn).
XMinp dl inp tail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.4 um2, four devices give about 4 mV of the 6 mV offset sigma
XMinn dr inn tail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMinp
XMrefn dl refn tail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMinp
XMrefp dr refp tail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMinp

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
* They give both latch outputs the same load whatever the held state, because a
* state-dependent load on ol and or shows up as offset and hysteresis. The threshold
* is skewed low so that the common-mode dip before regeneration stays away from the
* SR latch. The inverters and the SR latch use L = 0.18 um, which cuts the leakage of a
* comparator held in reset at ff and 125 C from 390 nA to 22 nA.
XMisn sn ol vssa vssa sky130_fd_pr__nfet_01v8 w=1.8 l=0.18 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ strong pull-down, low threshold
XMisp sn ol vdda vdda sky130_fd_pr__pfet_01v8 w=0.9 l=0.18 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ weak pull-up, low threshold
XMirn rn or vssa vssa sky130_fd_pr__nfet_01v8 w=1.8 l=0.18 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ matched to XMisn
XMirp rn or vdda vdda sky130_fd_pr__pfet_01v8 w=0.9 l=0.18 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ matched to XMisp

* SR LATCH
* NOR pair, set by sn and reset by rn, holds the decision while the StrongARM resets.
XMq1 q rn x1 vdda sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ series pull-up, twice the NMOS width, L = 0.18 against leakage
XMq2 x1 qb vdda vdda sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ series pull-up
XMq3 q rn vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives about 10 fF of bit wiring
XMq4 q qb vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ holds q low
XMb1 qb sn x2 vdda sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ mirror of XMq1
XMb2 x2 q vdda vdda sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ mirror of XMq2
XMb3 qb sn vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror of XMq3
XMb4 qb q vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror of XMq4

.ends brolift_comparator
