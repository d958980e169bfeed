# flow: the adaptation's refinement step and the core clock divider miss their periods

The first routed run with the adaptation (`signoff sim signoff/lane.toml flow`) had no violations but missed setup at the slow corner by 0.80 ns, against +0.18 ns before, with 12129 cells against 7567. Two paths failed.

The worst ran from `adaptation.present_residual[3]` into `adaptation.previous_worst[4]` (arrival 12.15 ns against 11.35 ns). In one cycle the refinement step reduced the 18-bit residual to its sign, added or took the move off the tap, clipped it to 0 to 31, compared it with the present tap and only then chose whether to load the previous code. The sweeps had the same shape, with the comparisons against the best scan and the early-stop margin feeding the tap and boost loads directly. Every such decision is now registered one state ahead (COMPARE for the sweeps, MAGNITUDE and TARGET for the refinement), and the refinement keeps its present scan in the registers the scan was read into rather than in a copy.

The second ran in clk_word's group from the `clk_core` divider flop back to its own D input, −0.21 ns. The divider toggled from its own output, which is the clock net, so its inverter hung on a leaf of clk_core's tree, and the tree's three levels of `clkbuf_16` (0.77, 0.34 and 0.27 ns at the slow corner) lay in a path of one clk_word period. The tree grew with the logic, which is why the path passed before. The divider now takes its next value from its complementary twin, which already paces the gearbox, so no data path starts on the clock net.

The second run with those two fixes still missed by 1.12 ns, now in paths the adaptation does not touch: the sequencer's `units >= recal_units` (−1.12 ns) and `units >= settle_units` (−0.28 ns), the offset judge's nearest-code compare (−0.22 ns) and the adaptation's worse-side compare (−0.28 ns). Each is a 16- or 18-bit compare that synthesis maps as a chain of `maj3` cells, about 0.68 ns each at the slow corner, and a chain of eleven or twelve no longer fits the 8 ns period once the clock tree has a fourth level. The sequencer's compares are now split at the byte and registered twice, the judge loads its nearest code a cycle after the compare, and the adaptation registers its worse-side compare and its sweep floor apart.

The third run (11678 cells) missed by 1.24 ns. The judge's nearest-code compare, now alone between two flops, was mapped as a chain of twelve `maj3` (7.8 ns after a 1.16 ns clock to q), and the judge's `count >= high_threshold` read −1.20 ns. So a bare 16-bit compare does not fit a core cycle at the slow corner when it is mapped as a ripple chain, and the room it had before came from how the smaller design was mapped. The next step is to write the judge's and the adaptation's compares as two byte compares joined by their equality, which halves the chain in one cycle.
