# term_added_capacitance, attempt 1: a regulated switch gate

Row `term_added_capacitance` (at most 30 fF added to each input by the legs at the balance code). As first drawn, the legs added 241, 95 and 371 fF at tt, ss and ff.

The attempt was a plan: raise each leg switch's share of its branch to 15 % and hold it there with a regulated gate level `von`, so that a narrower switch leaves less drain capacitance behind each off branch. It was reviewed before any design work (findings L1 to L11 in the design review) and not built. The lvt switch has about 0.1 V of overdrive at 1.71 V, so the share cannot be held without a gate above the supply, and the replica's switches, which carry DC, would not track the legs. The leg was left as it was.

Figures: none measured, as nothing was built. The analysis and the later attempts are in `doc/failures/rx_term-off-branch-capacitance.md`.
