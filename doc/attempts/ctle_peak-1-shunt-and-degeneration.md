# ctle_peak, attempt 1: the half-current CTLE's shunt, output capacitance and degeneration

Row `ctle_peak` (the CTLE's peak between 0.8 and 1.3 GHz at the boost code the link model chooses).

The resized CTLE (840 Ω loads, a 1.2 kΩ shunt, degeneration at twice the resistance and half the capacitance) peaks at 1.52 GHz at tt, 1.02 GHz at ss and 2.05 GHz at ff at the chosen codes (2, 2 and 3). At a fixed code the peak moves 2.0 to 2.1 times from ss to ff against the window's 1.63, because the pair's gm rises 1.8 times and places the degeneration pole, and the poly and MIM move with the corners too. Shunts from 1.2 to 2.8 kΩ, 0.1 pF on each output and half the degeneration resistance with twice the capacitance were run on the `ctle_ac` bench, and each moved every corner together, so no sizing of this topology holds the window at all three corners (doc/failures/ctle-peak-corner-spread.md has the table). The CTLE of this attempt is the one in the lane.
