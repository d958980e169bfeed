# flow: the adaptation's refinement step and the core clock divider miss their periods

The first routed run with the adaptation (`signoff sim signoff/lane.toml flow`) had no violations but missed setup at the slow corner by 0.80 ns, against +0.18 ns before, with 12129 cells against 7567. Two paths failed.

The worst ran from `adaptation.present_residual[3]` into `adaptation.previous_worst[4]` (arrival 12.15 ns against 11.35 ns). In one cycle the refinement step reduced the 18-bit residual to its sign, added or took the move off the tap, clipped it to 0 to 31, compared it with the present tap and only then chose whether to load the previous code. The sweeps had the same shape, with the comparisons against the best scan and the early-stop margin feeding the tap and boost loads directly. Every such decision is now registered one state ahead (COMPARE for the sweeps, MAGNITUDE and TARGET for the refinement), and the refinement keeps its present scan in the registers the scan was read into rather than in a copy.

The second ran in clk_word's group from the `clk_core` divider flop back to its own D input, −0.21 ns. The divider toggled from its own output, which is the clock net, so its inverter hung on a leaf of clk_core's tree, and the tree's three levels of `clkbuf_16` (0.77, 0.34 and 0.27 ns at the slow corner) lay in a path of one clk_word period. The tree grew with the logic, which is why the path passed before. The divider now takes its next value from its complementary twin, which already paces the gearbox, so no data path starts on the clock net.
