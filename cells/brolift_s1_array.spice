.subckt brolift_s1_array top b1 b2 b3 b4 b5 b6 b7 c8 c4 c2 c1 c0 st cf vssa

* SAMPLING BLOCKS
* Every unit is its own instance, so each draws its own mismatch. Cu = 7.8 fF on
* (1.83 + 0.15) um squared, 0.24% matching per unit.
XCb1_0 top b1 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 1, Cu of 7.8 fF for 0.24% matching
XCb1_1 top b1 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 1, Cu of 7.8 fF for 0.24% matching
XCb1_2 top b1 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 1, Cu of 7.8 fF for 0.24% matching
XCb1_3 top b1 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 1, Cu of 7.8 fF for 0.24% matching
XCb1_4 top b1 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 1, Cu of 7.8 fF for 0.24% matching
XCb1_5 top b1 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 1, Cu of 7.8 fF for 0.24% matching
XCb1_6 top b1 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 1, Cu of 7.8 fF for 0.24% matching
XCb1_7 top b1 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 1, Cu of 7.8 fF for 0.24% matching
XCb1_8 top b1 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 1, Cu of 7.8 fF for 0.24% matching
XCb1_9 top b1 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 1, Cu of 7.8 fF for 0.24% matching
XCb1_10 top b1 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 1, Cu of 7.8 fF for 0.24% matching
XCb1_11 top b1 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 1, Cu of 7.8 fF for 0.24% matching
XCb1_12 top b1 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 1, Cu of 7.8 fF for 0.24% matching
XCb1_13 top b1 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 1, Cu of 7.8 fF for 0.24% matching
XCb1_14 top b1 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 1, Cu of 7.8 fF for 0.24% matching
XCb1_15 top b1 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 1, Cu of 7.8 fF for 0.24% matching

XCb2_0 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 2, Cu of 7.8 fF for 0.24% matching
XCb2_1 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 2, Cu of 7.8 fF for 0.24% matching
XCb2_2 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 2, Cu of 7.8 fF for 0.24% matching
XCb2_3 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 2, Cu of 7.8 fF for 0.24% matching
XCb2_4 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 2, Cu of 7.8 fF for 0.24% matching
XCb2_5 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 2, Cu of 7.8 fF for 0.24% matching
XCb2_6 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 2, Cu of 7.8 fF for 0.24% matching
XCb2_7 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 2, Cu of 7.8 fF for 0.24% matching
XCb2_8 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 2, Cu of 7.8 fF for 0.24% matching
XCb2_9 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 2, Cu of 7.8 fF for 0.24% matching
XCb2_10 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 2, Cu of 7.8 fF for 0.24% matching
XCb2_11 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 2, Cu of 7.8 fF for 0.24% matching
XCb2_12 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 2, Cu of 7.8 fF for 0.24% matching
XCb2_13 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 2, Cu of 7.8 fF for 0.24% matching
XCb2_14 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 2, Cu of 7.8 fF for 0.24% matching
XCb2_15 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 2, Cu of 7.8 fF for 0.24% matching

XCb3_0 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 3, Cu of 7.8 fF for 0.24% matching
XCb3_1 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 3, Cu of 7.8 fF for 0.24% matching
XCb3_2 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 3, Cu of 7.8 fF for 0.24% matching
XCb3_3 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 3, Cu of 7.8 fF for 0.24% matching
XCb3_4 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 3, Cu of 7.8 fF for 0.24% matching
XCb3_5 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 3, Cu of 7.8 fF for 0.24% matching
XCb3_6 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 3, Cu of 7.8 fF for 0.24% matching
XCb3_7 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 3, Cu of 7.8 fF for 0.24% matching
XCb3_8 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 3, Cu of 7.8 fF for 0.24% matching
XCb3_9 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 3, Cu of 7.8 fF for 0.24% matching
XCb3_10 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 3, Cu of 7.8 fF for 0.24% matching
XCb3_11 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 3, Cu of 7.8 fF for 0.24% matching
XCb3_12 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 3, Cu of 7.8 fF for 0.24% matching
XCb3_13 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 3, Cu of 7.8 fF for 0.24% matching
XCb3_14 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 3, Cu of 7.8 fF for 0.24% matching
XCb3_15 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 3, Cu of 7.8 fF for 0.24% matching

XCb4_0 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 4, Cu of 7.8 fF for 0.24% matching
XCb4_1 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 4, Cu of 7.8 fF for 0.24% matching
XCb4_2 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 4, Cu of 7.8 fF for 0.24% matching
XCb4_3 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 4, Cu of 7.8 fF for 0.24% matching
XCb4_4 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 4, Cu of 7.8 fF for 0.24% matching
XCb4_5 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 4, Cu of 7.8 fF for 0.24% matching
XCb4_6 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 4, Cu of 7.8 fF for 0.24% matching
XCb4_7 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 4, Cu of 7.8 fF for 0.24% matching
XCb4_8 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 4, Cu of 7.8 fF for 0.24% matching
XCb4_9 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 4, Cu of 7.8 fF for 0.24% matching
XCb4_10 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 4, Cu of 7.8 fF for 0.24% matching
XCb4_11 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 4, Cu of 7.8 fF for 0.24% matching
XCb4_12 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 4, Cu of 7.8 fF for 0.24% matching
XCb4_13 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 4, Cu of 7.8 fF for 0.24% matching
XCb4_14 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 4, Cu of 7.8 fF for 0.24% matching
XCb4_15 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 4, Cu of 7.8 fF for 0.24% matching

XCb5_0 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 5, Cu of 7.8 fF for 0.24% matching
XCb5_1 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 5, Cu of 7.8 fF for 0.24% matching
XCb5_2 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 5, Cu of 7.8 fF for 0.24% matching
XCb5_3 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 5, Cu of 7.8 fF for 0.24% matching
XCb5_4 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 5, Cu of 7.8 fF for 0.24% matching
XCb5_5 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 5, Cu of 7.8 fF for 0.24% matching
XCb5_6 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 5, Cu of 7.8 fF for 0.24% matching
XCb5_7 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 5, Cu of 7.8 fF for 0.24% matching
XCb5_8 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 5, Cu of 7.8 fF for 0.24% matching
XCb5_9 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 5, Cu of 7.8 fF for 0.24% matching
XCb5_10 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 5, Cu of 7.8 fF for 0.24% matching
XCb5_11 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 5, Cu of 7.8 fF for 0.24% matching
XCb5_12 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 5, Cu of 7.8 fF for 0.24% matching
XCb5_13 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 5, Cu of 7.8 fF for 0.24% matching
XCb5_14 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 5, Cu of 7.8 fF for 0.24% matching
XCb5_15 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 5, Cu of 7.8 fF for 0.24% matching

XCb6_0 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 6, Cu of 7.8 fF for 0.24% matching
XCb6_1 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 6, Cu of 7.8 fF for 0.24% matching
XCb6_2 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 6, Cu of 7.8 fF for 0.24% matching
XCb6_3 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 6, Cu of 7.8 fF for 0.24% matching
XCb6_4 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 6, Cu of 7.8 fF for 0.24% matching
XCb6_5 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 6, Cu of 7.8 fF for 0.24% matching
XCb6_6 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 6, Cu of 7.8 fF for 0.24% matching
XCb6_7 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 6, Cu of 7.8 fF for 0.24% matching
XCb6_8 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 6, Cu of 7.8 fF for 0.24% matching
XCb6_9 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 6, Cu of 7.8 fF for 0.24% matching
XCb6_10 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 6, Cu of 7.8 fF for 0.24% matching
XCb6_11 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 6, Cu of 7.8 fF for 0.24% matching
XCb6_12 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 6, Cu of 7.8 fF for 0.24% matching
XCb6_13 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 6, Cu of 7.8 fF for 0.24% matching
XCb6_14 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 6, Cu of 7.8 fF for 0.24% matching
XCb6_15 top b6 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 6, Cu of 7.8 fF for 0.24% matching

XCb7_0 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 7, Cu of 7.8 fF for 0.24% matching
XCb7_1 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 7, Cu of 7.8 fF for 0.24% matching
XCb7_2 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 7, Cu of 7.8 fF for 0.24% matching
XCb7_3 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 7, Cu of 7.8 fF for 0.24% matching
XCb7_4 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 7, Cu of 7.8 fF for 0.24% matching
XCb7_5 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 7, Cu of 7.8 fF for 0.24% matching
XCb7_6 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 7, Cu of 7.8 fF for 0.24% matching
XCb7_7 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 7, Cu of 7.8 fF for 0.24% matching
XCb7_8 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 7, Cu of 7.8 fF for 0.24% matching
XCb7_9 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 7, Cu of 7.8 fF for 0.24% matching
XCb7_10 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 7, Cu of 7.8 fF for 0.24% matching
XCb7_11 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 7, Cu of 7.8 fF for 0.24% matching
XCb7_12 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 7, Cu of 7.8 fF for 0.24% matching
XCb7_13 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 7, Cu of 7.8 fF for 0.24% matching
XCb7_14 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 7, Cu of 7.8 fF for 0.24% matching
XCb7_15 top b7 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ block 7, Cu of 7.8 fF for 0.24% matching

* SPLIT BLOCK
XCc8_0 top c8 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ piece c8, Cu of 7.8 fF for 0.24% matching
XCc8_1 top c8 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ piece c8, Cu of 7.8 fF for 0.24% matching
XCc8_2 top c8 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ piece c8, Cu of 7.8 fF for 0.24% matching
XCc8_3 top c8 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ piece c8, Cu of 7.8 fF for 0.24% matching
XCc8_4 top c8 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ piece c8, Cu of 7.8 fF for 0.24% matching
XCc8_5 top c8 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ piece c8, Cu of 7.8 fF for 0.24% matching
XCc8_6 top c8 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ piece c8, Cu of 7.8 fF for 0.24% matching
XCc8_7 top c8 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ piece c8, Cu of 7.8 fF for 0.24% matching
XCc4_0 top c4 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ piece c4, Cu of 7.8 fF for 0.24% matching
XCc4_1 top c4 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ piece c4, Cu of 7.8 fF for 0.24% matching
XCc4_2 top c4 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ piece c4, Cu of 7.8 fF for 0.24% matching
XCc4_3 top c4 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ piece c4, Cu of 7.8 fF for 0.24% matching
XCc2_0 top c2 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ piece c2, Cu of 7.8 fF for 0.24% matching
XCc2_1 top c2 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ piece c2, Cu of 7.8 fF for 0.24% matching
XCc1_0 top c1 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ piece c1, Cu of 7.8 fF for 0.24% matching
XCc0_0 top c0 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ piece c0, Cu of 7.8 fF for 0.24% matching

* STEP GROUP
XCst_0 top st sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ step, 4 Cu for 4/128 of CS
XCst_1 top st sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ step, 4 Cu for 4/128 of CS
XCst_2 top st sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ step, 4 Cu for 4/128 of CS
XCst_3 top st sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ step, 4 Cu for 4/128 of CS

* FEEDBACK
XCf_0 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_1 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_2 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_3 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_4 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_5 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_6 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_7 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_8 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_9 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_10 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_11 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_12 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_13 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_14 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_15 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_16 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_17 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_18 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_19 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_20 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_21 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_22 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_23 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_24 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_25 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_26 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_27 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_28 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_29 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_30 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4
XCf_31 top cf sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ CF, 32 Cu for a gain of 4

* DUMMIES
XCd_0 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ dummy, edge unit for the array
XCd_1 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ dummy, edge unit for the array
XCd_2 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ dummy, edge unit for the array
XCd_3 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ dummy, edge unit for the array
XCd_4 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ dummy, edge unit for the array
XCd_5 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ dummy, edge unit for the array
XCd_6 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ dummy, edge unit for the array
XCd_7 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ dummy, edge unit for the array
XCd_8 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ dummy, edge unit for the array
XCd_9 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ dummy, edge unit for the array
XCd_10 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ dummy, edge unit for the array
XCd_11 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83 $ dummy, edge unit for the array
.ends
