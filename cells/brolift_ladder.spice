.subckt brolift_ladder vrefp vrefn pd t065 t070 t075 t080 t085 t090 t095 t100 t105 t110 t115 vdda vssa

* POWER-DOWN SWITCHES
* The string is opened at both ends with switches of about equal resistance, so their
* drop squeezes the taps about 0.9 V and leaves the thresholds centred. In power-down a
* pull-down holds the middle tap, and with it the whole string, at vssa.
XMpdp top pd vrefp vdda sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 0.17 kohm with its source at 1.3 V
XMpdn bottom pdb vrefn vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about the same resistance as XMpdp
XMhold t090 pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, only holds the idle string
XMinvp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the gate of XMpdn, long against leakage in power-down
XMinvn pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ drives the gate of XMpdn

* STRING
* Sixteen identical 2 kohm segments, 25 uA at tt. Equal segments keep the head
* resistance out of the ratio.
XRseg00 top n01 vssa sky130_fd_pr__res_high_po_1p41 l=8 $ 8 um of 300 ohm/sq, wide for matching
XRseg01 n01 n02 vssa sky130_fd_pr__res_high_po_1p41 l=8 $ matched to XRseg00
XRseg02 n02 t115 vssa sky130_fd_pr__res_high_po_1p41 l=8 $ matched to XRseg00
XRseg03 t115 t110 vssa sky130_fd_pr__res_high_po_1p41 l=8 $ matched to XRseg00
XRseg04 t110 t105 vssa sky130_fd_pr__res_high_po_1p41 l=8 $ matched to XRseg00
XRseg05 t105 t100 vssa sky130_fd_pr__res_high_po_1p41 l=8 $ matched to XRseg00
XRseg06 t100 t095 vssa sky130_fd_pr__res_high_po_1p41 l=8 $ matched to XRseg00
XRseg07 t095 t090 vssa sky130_fd_pr__res_high_po_1p41 l=8 $ matched to XRseg00
XRseg08 t090 t085 vssa sky130_fd_pr__res_high_po_1p41 l=8 $ matched to XRseg00
XRseg09 t085 t080 vssa sky130_fd_pr__res_high_po_1p41 l=8 $ matched to XRseg00
XRseg10 t080 t075 vssa sky130_fd_pr__res_high_po_1p41 l=8 $ matched to XRseg00
XRseg11 t075 t070 vssa sky130_fd_pr__res_high_po_1p41 l=8 $ matched to XRseg00
XRseg12 t070 t065 vssa sky130_fd_pr__res_high_po_1p41 l=8 $ matched to XRseg00
XRseg13 t065 n14 vssa sky130_fd_pr__res_high_po_1p41 l=8 $ matched to XRseg00
XRseg14 n14 n15 vssa sky130_fd_pr__res_high_po_1p41 l=8 $ matched to XRseg00
XRseg15 n15 bottom vssa sky130_fd_pr__res_high_po_1p41 l=8 $ matched to XRseg00

* TAP DECOUPLING
* t080 and t100 serve the twelve comparators of stages 2 to 7 and get twice the
* capacitance of the other taps.
XCt065 t065 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF holds kickback near 5 mV
XCt070 t070 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF holds kickback near 5 mV
XCt075 t075 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF holds kickback near 5 mV
XCt085 t085 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF holds kickback near 5 mV
XCt090 t090 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF holds kickback near 5 mV
XCt095 t095 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF holds kickback near 5 mV
XCt105 t105 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF holds kickback near 5 mV
XCt110 t110 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF holds kickback near 5 mV
XCt115 t115 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF holds kickback near 5 mV
XCt080a t080 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, one of two
XCt080b t080 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, one of two
XCt100a t100 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, one of two
XCt100b t100 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, one of two

.ends brolift_ladder
