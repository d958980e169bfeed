# rtl: core paths too long for 8 ns at ss

The first rx_ctrl mapped to sky130hd at ss_100C_1v60 and placed with OpenROAD's buffering and repair missed the 8 ns core period by 2.7 ns (ideal clocks). The sweep judge turned a code's ones count into its distance from half, compared that with the best so far and worked out the next candidate code, all in the cycle of the step, with the 15/16 threshold computed from the samples register in the same path. The judge now takes three register stages (the count against registered thresholds, then the distance and the candidate codes, then the search), which costs one idle cycle at the end of each sweep. Under a 5% late derate two more paths failed by 0.15 to 0.17 ns. The gearbox used the `clk_core` net as the enable of its pair register, and the PRBS checker counted the error bits of a word in the cycle that found them. A complementary twin of the divider flop now paces the gearbox, and the error bits are registered before they are counted. The count windows of offset calibration and the scan also compared their timer with the sample count minus one, and the sequencer compared its 16-bit unit count with SETTLE and RECAL in the same cycle as the state change. These compares now use registered operands or are registered themselves. Before timing repair the worst path is then a counter's carry chain at −0.75 ns, and after repair the estimate closes with 0.02 ns to spare under the derate. This is an estimate from placement without clock tree or routing, not the flow's sign-off.
