.subckt dac d0 d1 d2 d3 d4 d5 f0 f1 f2 round_coarse round_fine test iout_sig iout_rep vbp vdd vss

* UNIT CURRENT SOURCES
* bit 0, 1 unit
xunit0_0 sum0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; 1 uA at about 0.3 V overdrive for low noise, l=4 for matching
* bit 1, 2 units
xunit1_0 sum1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit1_1 sum1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 2, 4 units
xunit2_0 sum2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit2_1 sum2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit2_2 sum2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit2_3 sum2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 3, 8 units
xunit3_0 sum3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_1 sum3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_2 sum3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_3 sum3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_4 sum3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_5 sum3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_6 sum3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3_7 sum3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 4, 16 units
xunit4_0 sum4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_1 sum4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_2 sum4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_3 sum4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_4 sum4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_5 sum4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_6 sum4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_7 sum4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_8 sum4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_9 sum4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_10 sum4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_11 sum4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_12 sum4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_13 sum4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_14 sum4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4_15 sum4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 5, 32 units
xunit5_0 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_1 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_2 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_3 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_4 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_5 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_6 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_7 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_8 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_9 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_10 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_11 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_12 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_13 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_14 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_15 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_16 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_17 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_18 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_19 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_20 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_21 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_22 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_23 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_24 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_25 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_26 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_27 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_28 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_29 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_30 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5_31 sum5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* always-on unit, replica side
xunit_rep iout_rep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* coarse rounding unit, replica side while round_coarse is high, else dumped
xunit_round_coarse sum_rc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FINE UNITS
* Each 0.25 uA unit is four l=4 segments in series, so that it tracks the coarse unit over
* temperature, where a single w=1 l=16 device falls well under a quarter at the cold corners
* (see the design failure notes). The bottom segment, whose drain is the unit's output, carries
* the unit's name, and _1 to _3 are the segments above it, _1 at vdd.
* fine bit 0, 1 unit
xfine0_0_1 fine0_0_n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.3248 pd=1.39 ps=2.82    ; w=1.12 makes up for the body effect of the lower segments
xfine0_0_2 fine0_0_n2 vbp fine0_0_n1 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xfine0_0_3 fine0_0_n3 vbp fine0_0_n2 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xfine0_0 fsum0 vbp fine0_0_n3 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.3248 as=0.1512 pd=2.82 ps=1.39
* fine bit 1, 2 units
xfine1_0_1 fine1_0_n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.3248 pd=1.39 ps=2.82
xfine1_0_2 fine1_0_n2 vbp fine1_0_n1 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xfine1_0_3 fine1_0_n3 vbp fine1_0_n2 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xfine1_0 fsum1 vbp fine1_0_n3 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.3248 as=0.1512 pd=2.82 ps=1.39
xfine1_1_1 fine1_1_n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.3248 pd=1.39 ps=2.82
xfine1_1_2 fine1_1_n2 vbp fine1_1_n1 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xfine1_1_3 fine1_1_n3 vbp fine1_1_n2 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xfine1_1 fsum1 vbp fine1_1_n3 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.3248 as=0.1512 pd=2.82 ps=1.39
* fine bit 2, 4 units
xfine2_0_1 fine2_0_n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.3248 pd=1.39 ps=2.82
xfine2_0_2 fine2_0_n2 vbp fine2_0_n1 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xfine2_0_3 fine2_0_n3 vbp fine2_0_n2 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xfine2_0 fsum2 vbp fine2_0_n3 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.3248 as=0.1512 pd=2.82 ps=1.39
xfine2_1_1 fine2_1_n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.3248 pd=1.39 ps=2.82
xfine2_1_2 fine2_1_n2 vbp fine2_1_n1 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xfine2_1_3 fine2_1_n3 vbp fine2_1_n2 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xfine2_1 fsum2 vbp fine2_1_n3 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.3248 as=0.1512 pd=2.82 ps=1.39
xfine2_2_1 fine2_2_n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.3248 pd=1.39 ps=2.82
xfine2_2_2 fine2_2_n2 vbp fine2_2_n1 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xfine2_2_3 fine2_2_n3 vbp fine2_2_n2 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xfine2_2 fsum2 vbp fine2_2_n3 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.3248 as=0.1512 pd=2.82 ps=1.39
xfine2_3_1 fine2_3_n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.3248 pd=1.39 ps=2.82
xfine2_3_2 fine2_3_n2 vbp fine2_3_n1 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xfine2_3_3 fine2_3_n3 vbp fine2_3_n2 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xfine2_3 fsum2 vbp fine2_3_n3 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.3248 as=0.1512 pd=2.82 ps=1.39
* always-on fine unit, signal side, so that fine code 3 adds nothing
xfine_sig_1 fine_sig_n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.3248 pd=1.39 ps=2.82
xfine_sig_2 fine_sig_n2 vbp fine_sig_n1 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xfine_sig_3 fine_sig_n3 vbp fine_sig_n2 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xfine_sig iout_sig vbp fine_sig_n3 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.3248 as=0.1512 pd=2.82 ps=1.39
* fine rounding unit, replica side while round_fine is high, else dumped
xfine_round_1 fine_round_n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.3248 pd=1.39 ps=2.82
xfine_round_2 fine_round_n2 vbp fine_round_n1 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xfine_round_3 fine_round_n3 vbp fine_round_n2 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xfine_round sum_rf vbp fine_round_n3 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.3248 as=0.1512 pd=2.82 ps=1.39
* test units, 1.25 uA into the signal side while test is high, else dumped
xtest_0_1 test_0_n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.3248 pd=1.39 ps=2.82
xtest_0_2 test_0_n2 vbp test_0_n1 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xtest_0_3 test_0_n3 vbp test_0_n2 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xtest_0 sum_test vbp test_0_n3 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.3248 as=0.1512 pd=2.82 ps=1.39
xtest_1_1 test_1_n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.3248 pd=1.39 ps=2.82
xtest_1_2 test_1_n2 vbp test_1_n1 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xtest_1_3 test_1_n3 vbp test_1_n2 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xtest_1 sum_test vbp test_1_n3 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.3248 as=0.1512 pd=2.82 ps=1.39
xtest_2_1 test_2_n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.3248 pd=1.39 ps=2.82
xtest_2_2 test_2_n2 vbp test_2_n1 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xtest_2_3 test_2_n3 vbp test_2_n2 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xtest_2 sum_test vbp test_2_n3 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.3248 as=0.1512 pd=2.82 ps=1.39
xtest_3_1 test_3_n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.3248 pd=1.39 ps=2.82
xtest_3_2 test_3_n2 vbp test_3_n1 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xtest_3_3 test_3_n3 vbp test_3_n2 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xtest_3 sum_test vbp test_3_n3 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.3248 as=0.1512 pd=2.82 ps=1.39
xtest_4_1 test_4_n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.3248 pd=1.39 ps=2.82
xtest_4_2 test_4_n2 vbp test_4_n1 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xtest_4_3 test_4_n3 vbp test_4_n2 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.1512 as=0.1512 pd=1.39 ps=1.39
xtest_4 sum_test vbp test_4_n3 vdd sky130_fd_pr__pfet_01v8 w=1.12 l=4 ad=0.3248 as=0.1512 pd=2.82 ps=1.39

* STEERING SWITCHES
* The switches are LVT because a standard pfet with its body at vdd needs its source
* near 1.2 V at ss_cold to pass 32 uA, which leaves the units almost no headroom.
* Widths grow with the bit current so every sum node stays under 1.1 V at ss_cold.
xsw_sig0 iout_sig gate_sig0 sum0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; 1 uA, minimum LVT width at the shortest LVT length
xsw_rep0 iout_rep gate_rep0 sum0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_sig1 iout_sig gate_sig1 sum1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; 2 uA
xsw_rep1 iout_rep gate_rep1 sum1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_sig2 iout_sig gate_sig2 sum2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; 4 uA
xsw_rep2 iout_rep gate_rep2 sum2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_sig3 iout_sig gate_sig3 sum3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58    ; 8 uA, widened with the bit current
xsw_rep3 iout_rep gate_rep3 sum3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw_sig4 iout_sig gate_sig4 sum4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; 16 uA
xsw_rep4 iout_rep gate_rep4 sum4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_sig5 iout_sig gate_sig5 sum5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; 32 uA, holds sum5 near 1.06 V at ss_cold
xsw_rep5 iout_rep gate_rep5 sum5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_rc_rep iout_rep gate_rc_rep sum_rc vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; 1 uA, same switch as bit 0
xsw_rc_dump vss gate_rc_dump sum_rc vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; dump to vss, the unit stays saturated at the lower sum node
xsw_fsig0 iout_sig gate_fsig0 fsum0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; 0.25 uA, minimum LVT width
xsw_frep0 iout_rep gate_frep0 fsum0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_fsig1 iout_sig gate_fsig1 fsum1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; 0.5 uA
xsw_frep1 iout_rep gate_frep1 fsum1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_fsig2 iout_sig gate_fsig2 fsum2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; 1 uA
xsw_frep2 iout_rep gate_frep2 fsum2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_rf_rep iout_rep gate_rf_rep sum_rf vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; 0.25 uA
xsw_rf_dump vss gate_rf_dump sum_rf vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; dump to vss
xsw_test_sig iout_sig gate_test_sig sum_test vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; 1.25 uA
xsw_test_dump vss gate_test_dump sum_test vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; dump to vss

* SWITCH DRIVERS
* minimum inverters, two per bit, every gate load is under 10 fF
xinv_sig_n0 gate_sig0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_sig_p0 gate_sig0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_rep_n0 gate_rep0 gate_sig0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_rep_p0 gate_rep0 gate_sig0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_sig_n1 gate_sig1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_sig_p1 gate_sig1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_rep_n1 gate_rep1 gate_sig1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_rep_p1 gate_rep1 gate_sig1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_sig_n2 gate_sig2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_sig_p2 gate_sig2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_rep_n2 gate_rep2 gate_sig2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_rep_p2 gate_rep2 gate_sig2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_sig_n3 gate_sig3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_sig_p3 gate_sig3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_rep_n3 gate_rep3 gate_sig3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_rep_p3 gate_rep3 gate_sig3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_sig_n4 gate_sig4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_sig_p4 gate_sig4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_rep_n4 gate_rep4 gate_sig4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_rep_p4 gate_rep4 gate_sig4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_sig_n5 gate_sig5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_sig_p5 gate_sig5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_rep_n5 gate_rep5 gate_sig5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_rep_p5 gate_rep5 gate_sig5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_rc_rep_n gate_rc_rep round_coarse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_rc_rep_p gate_rc_rep round_coarse vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_rc_dump_n gate_rc_dump gate_rc_rep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_rc_dump_p gate_rc_dump gate_rc_rep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_fsig0_n gate_fsig0 f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_fsig0_p gate_fsig0 f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_frep0_n gate_frep0 gate_fsig0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_frep0_p gate_frep0 gate_fsig0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_fsig1_n gate_fsig1 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_fsig1_p gate_fsig1 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_frep1_n gate_frep1 gate_fsig1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_frep1_p gate_frep1 gate_fsig1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_fsig2_n gate_fsig2 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_fsig2_p gate_fsig2 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_frep2_n gate_frep2 gate_fsig2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_frep2_p gate_frep2 gate_fsig2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_rf_rep_n gate_rf_rep round_fine vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_rf_rep_p gate_rf_rep round_fine vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_rf_dump_n gate_rf_dump gate_rf_rep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_rf_dump_p gate_rf_dump gate_rf_rep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_test_sig_n gate_test_sig test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_test_sig_p gate_test_sig test vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_test_dump_n gate_test_dump gate_test_sig vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_test_dump_p gate_test_dump gate_test_sig vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends dac
