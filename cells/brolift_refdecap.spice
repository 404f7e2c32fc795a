.subckt brolift_refdecap vrefp vrefn vcm vssa

* VREFP TO VREFN
XCvrefpvrefn0 vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF a unit, 20 pF holds the DAC kick under 20 mV and recharges through 25 ohm in 0.5 ns
XCvrefpvrefn1 vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF a unit, 20 pF holds the DAC kick under 20 mV and recharges through 25 ohm in 0.5 ns

* VREFP
XCvrefpvssa0 vrefp vssa sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 20 pF to ground against common-mode kicks
XCvrefpvssa1 vrefp vssa sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 20 pF to ground against common-mode kicks

* VREFN
XCvrefnvssa0 vrefn vssa sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 20 pF to ground against common-mode kicks
XCvrefnvssa1 vrefn vssa sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 20 pF to ground against common-mode kicks

* VCM
XCvcmvssa0 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 20 pF, VCM feeds every reset and CMFB switch
XCvcmvssa1 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 20 pF, VCM feeds every reset and CMFB switch

.ends
