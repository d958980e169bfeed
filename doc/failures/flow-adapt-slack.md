# flow: the adaptation's refinement step and the core clock divider miss their periods

The first routed run with the adaptation (`signoff sim signoff/lane.toml flow`) had no violations but missed setup at the slow corner by 0.80 ns, against +0.18 ns before, with 12129 cells against 7567. Two paths failed.

The worst ran from `adaptation.present_residual[3]` into `adaptation.previous_worst[4]` (arrival 12.15 ns against 11.35 ns). In one cycle the refinement step reduced the 18-bit residual to its sign, added or took the move off the tap, clipped it to 0 to 31, compared it with the present tap and only then chose whether to load the previous code. The sweeps had the same shape, with the comparisons against the best scan and the early-stop margin feeding the tap and boost loads directly. Every such decision is now registered one state ahead (COMPARE for the sweeps, MAGNITUDE and TARGET for the refinement), and the refinement keeps its present scan in the registers the scan was read into rather than in a copy.

The second ran in clk_word's group from the `clk_core` divider flop back to its own D input, −0.21 ns. The divider toggled from its own output, which is the clock net, so its inverter hung on a leaf of clk_core's tree, and the tree's three levels of `clkbuf_16` (0.77, 0.34 and 0.27 ns at the slow corner) lay in a path of one clk_word period. The tree grew with the logic, which is why the path passed before. The divider now takes its next value from its complementary twin, which already paces the gearbox, so no data path starts on the clock net.

The second run with those two fixes still missed by 1.12 ns, now in paths the adaptation does not touch: the sequencer's `units >= recal_units` (−1.12 ns) and `units >= settle_units` (−0.28 ns), the offset judge's nearest-code compare (−0.22 ns) and the adaptation's worse-side compare (−0.28 ns). Each is a 16- or 18-bit compare that synthesis maps as a chain of `maj3` cells, about 0.68 ns each at the slow corner, and a chain of eleven or twelve no longer fits the 8 ns period once the clock tree has a fourth level. The sequencer's compares are now split at the byte and registered twice, the judge loads its nearest code a cycle after the compare, and the adaptation registers its worse-side compare and its sweep floor apart.

The third run (11678 cells) missed by 1.24 ns. The judge's nearest-code compare, now alone between two flops, was mapped as a chain of twelve `maj3` (7.8 ns after a 1.16 ns clock to q), and the judge's `count >= high_threshold` read −1.20 ns. So a bare 16-bit compare does not fit a core cycle at the slow corner when it is mapped as a ripple chain, and the room it had before came from how the smaller design was mapped. The next step is to write the judge's and the adaptation's compares as two byte compares joined by their equality, which halves the chain in one cycle.

The fourth run split every wide compare in the two modules at the byte, with each half registered. The judge now compares the count with its three thresholds a byte at a time as it takes the step, and joins the halves in the next stage, where it also forms the distance from half out of the two byte differences and their borrow. The distance is compared with the previous code's and with the best one a byte at a time in a stage of its own, and the search acts on those flags in the stage after. The 15/16 threshold is subtracted a byte at a time over two cycles, since the sample count is static during a sweep. The verdict and the nearest code still come four cycles after the step, so offset calibration keeps its cycle count. In the adaptation every 18-bit compare is split at the ninth bit and registered a state before the decision that uses it (SIDE_SUM for SIDE_MIN, COMPARE for JUDGE, TARGET for STEP), the scaled distance and the residual's magnitude get a state each (SIDE_SCALE, RESIDUAL_SIZE), the residual's signed side is formed beside the side so that no operand mux sits in front of the adder, and the refinement's two tests on the non-negative residual read its upper bits as zero and compare the lower nine. A scan takes five cycles more. Every compare path then had at least 0.26 ns left at the slow corner, and the only failures were the host port's read paths, −0.10 ns from `sequencer.state_code[2]` to `reg_rdata[2]` through a buffer that fed eight loads. A source file changed while this run was routing (its alignment only), so make took the design as stale at the DRC target and ran the flow again from synthesis, and the bench timed out at 30 minutes without figures. The numbers above come from the first pass's own report (`build/flow/reports/sky130hd/rx_ctrl/base/6_corner_slack.rpt`) with hold +0.27 ns slow and +0.11 ns fast, and setup +1.35 ns fast.

The fifth run gave the read port a copy of the sequencer's state of its own, one cycle behind, and read −0.15 ns (0 violations, hold +0.28 ns slow, fast +1.35/+0.10 ns, 11709 cells, die 476 µm a side). The single failing path ran from `regs.mon_zero_x2[2]` to `reg_rdata[2]`, and after it came `reg_addr[3]` to `reg_rdata[4]` (+0.11 ns) and the code pins (+0.28 ns). These paths start at a leaf of clk_core's tree but are captured at the divider's output under the port's fixed output delay, so they pay the whole insertion delay (2.1 ns at the slow corner, four levels of `clkbuf_16` behind a divider whose clock to Q is 1.6 ns) and every long wire to a pin at the die's edge. No compare is among them.

The sixth run kept that logic and raised `CORE_UTILIZATION` in `flow/config.mk` from 35 to 45 %, which brings the die from 476 to 421 µm a side. It met every row: 0 violations, setup +0.11 ns and hold +0.28 ns at the slow corner, setup +1.35 ns and hold +0.12 ns at the fast corner, 11090 cells. The worst setup paths at the slow corner are the read port again, from `regs.tap[2]` to `reg_rdata[2]` (+0.11 ns) and from `reg_addr[2]` to `reg_rdata[3]` (+0.22 ns), and the first compare is the adaptation's worse-side half from `signed_side[0]` into `smaller_lower_below` (+0.26 ns). The read port has the least margin in the design and will lose it first as the logic grows, because its paths carry the clock tree's insertion delay against a fixed external budget.
