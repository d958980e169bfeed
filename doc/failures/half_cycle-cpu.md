# half_cycle: shorter trials lost data transitions in the probe lane

We tried to cut the half-cycle bench's run time with three changes: only the measured nodes saved, a 15 ns trial with two words a lane instead of a 21 ns trial with three, and one shared bisection of the low phase for the dfe and word searches. The run time fell from about 10 to about 5 CPU minutes a corner. At tt and ss the dfe, word clock and word delay figures stayed within 1 ps of the long bench, but the shift-to-load figure came out 1.8 ps lower at tt and 5.5 ps lower at ss. At ff the short bench failed outright: every trial below a 437 ps low phase counted as failing with no wrong bit and no lost edge, so it took the penalty for too few checked words, and the dfe and word clock figures came out at 441 ps and 444 ps against 167 ps and 141 ps from the long bench. We did not find which word went unchecked before the bench was put back.

The cause of the tt and ss shift is the data pattern. A load fails early only where a shift-register stage toggles on the rising ck0 just before it, and the direction matters. The new pattern (bit k+4 the inverse of bit k) holds every position at both values, but across its two probe words the last stage (s3) only falls, while the long bench's pattern has it rise. Two words four cycles apart can't toggle every stage in both directions, because the bit between the words sets the direction of both. Note that the long bench never toggles the first stage (s0) at a probe load either.

The bench is left as it was. A shorter bench needs a pattern that toggles every stage both ways at the probe loads, for example probe loads on two neighbouring cycles over alternating bits, before its figures can stand in for the long one.

Saving only some nodes has a trap of its own. The bench scales every source by `v(vdd)` read after the operating point, so `vdd` must be in the saved list. Without it every source ran at 0 V and the pass-end trial lost all its clock edges. With it, one 21 ns trial gave the same time points and bit-identical waveforms on every saved node as a run that saved all nodes.
