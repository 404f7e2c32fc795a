.subckt brolift_comparator inp inn refp refn ck q qb vdda vssa

* TAIL
XMtail tail ck vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sets evaluation current and speed

* INPUT AND REFERENCE PAIRS
* The reference pair sits in parallel with the input pair, crossed, so the left branch
* carries inp and refn and the latch compares v(inp)-v(inn) with v(refp)-v(refn).
XMinp dl inp tail vssa sky130_fd_pr__nfet_01v8 w=3 l=0.45 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.35 um2 for a 3-sigma offset near 20 mV with four devices
XMinn dr inn tail vssa sky130_fd_pr__nfet_01v8 w=3 l=0.45 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XMinp
XMrefn dl refn tail vssa sky130_fd_pr__nfet_01v8 w=3 l=0.45 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XMinp
XMrefp dr refp tail vssa sky130_fd_pr__nfet_01v8 w=3 l=0.45 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XMinp

* REGENERATIVE LATCH
XMnl ol or dl vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its offset is divided by the input gain
XMnr or ol dr vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMnl
XMpl ol or vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the losing side to the rail
XMpr or ol vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMpl

* RESET
XMrol ol ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ precharge, resets well inside a half period
XMror or ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ precharge
XMrdl dl ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ clears the memory on the pair drains
XMrdr dr ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ clears the memory on the pair drains

* OUTPUT INVERTERS
* They give both latch outputs the same load whatever the held state, because a
* state-dependent load on ol and or shows up as offset and hysteresis. The threshold
* is skewed low so that the common-mode dip before regeneration stays away from the
* SR latch.
XMisn sn ol vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ strong pull-down, low threshold
XMisp sn ol vdda vdda sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ weak pull-up, low threshold
XMirn rn or vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to XMisn
XMirp rn or vdda vdda sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ matched to XMisp

* SR LATCH
* NOR pair, set by sn and reset by rn, holds the decision while the StrongARM resets.
XMq1 q rn x1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, twice the NMOS width
XMq2 x1 qb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
XMq3 q rn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 10 fF of bit wiring
XMq4 q qb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds q low
XMb1 qb sn x2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of XMq1
XMb2 x2 q vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of XMq2
XMb3 qb sn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XMq3
XMb4 qb q vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XMq4

.ends brolift_comparator
