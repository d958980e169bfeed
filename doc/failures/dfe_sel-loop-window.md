# dfe_sel: loop window shorter than the slicer at ss

At ss the slicer bench gave a clock-to-q of 291 ps at 10 mV and 351 ps at 1 mV, while the dfe_sel bench found that the even latch took a slicer output only up to 255 ps after `ck0`. At tt the figures were 265 ps against 328 ps, so the loop held there. A small decision at ss (the monitor near a scan edge, or any slicer during offset calibration) was then taken from the previous cycle.

The decision latches closed on the falling `ck0` (the falling `ck180` for the odd one), 500 ps after their slicers fired, and at ss the mux latch needs about 245 ps of that to pass a new value through its three-high pfet stack and settle its keeper. We mended both sides:

- The decision latches (even, odd and monitor) now run on copies of `ck0` and `ck180` delayed by two inverters each, about 170 ps at ss. Each latch still holds while the other is transparent, because both copies are delayed alike. The slaves and the output flip-flops stay on `ck0` and `ck180`, so `de`, `do` and `dm` still change shortly after the rising `ck0`. A first try that put the slaves on the delayed clocks as well moved the outputs 405 ps past the rising `ck0` at ss, and the dfe_sel bench read 60 wrong samples at its 375 ps read.
- The slicer's output inverters were skewed for the edge that follows a falling latch node (see the slicer cell), which took its clock-to-q at ss to 255 ps at 10 mV and 313 ps at 1 mV.

With only the decision latches delayed, the old search (the even latch node read 900 ps after `ck0`) gave 421 ps at ss, but the rerun 5 ps inside that launch read 9 wrong outputs. The latch node was right while the decision was still resolving, and the slave closed before it settled. The search now counts a launch as taken only when the retimed `de` and `do` are right, which gives 390 ps at ss.

The `dfe_loop` testbench checks the whole loop with real slicers, real clock trees and bits placed 1 and 2 mV past each slicer's switching point as found in place. It counts the decisions that differ from an ideal loop-unrolled DFE built from the same slicers' settled outputs, and it finds the slack by moving the slicers' clocks and data later until the loop fails.

| Corner | Slicer clock-to-q at 1 mV, slicer bench (ps), before and after | Latest arrival, dfe_sel bench (ps), before (latch node) and after (outputs) | Loop slack, dfe_loop (ps) | Wrong selections, dfe_loop |
|---|---|---|---|---|
| tt | 265, 238 | 328, 453 | 275 | 0 |
| ss | 351, 313 | 255, 390 | 87.5 | 0 |
| ff | 203, 184 | 365, 468 | 350 | 0 |

The slack is the largest shift of the slicers' clocks and data, in 12.5 ps steps, at which dfe_loop still reads no wrong selection. In place the selected slicer took 400 ps at ss to resolve the bits placed about 1 mV from its switching point, longer than in the slicer bench because those bits land anywhere within ±0.5 mV of that, and the loop still took them with 87.5 ps to spare.
