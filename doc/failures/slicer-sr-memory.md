# slicer: the output latch gave the slicer a memory

With a NAND SR latch tied straight to `lp` and `ln`, the slicer kept its previous decision for any input within about ±15 mV, so an alternating ±10 mV input never toggled `q`. The NAND that holds 1 shows less gate capacitance on its input than the one that holds 0, so the side that last won always discharged faster. Pull-up and pull-down drivers on `q` and `qb` (gated by `lp`, `ln` and their inverses) cut that to ±2 mV, but once the latch devices were enlarged the Miller kick of `q` on the pull-up gate brought it back to ±11 mV. The latch outputs now drive only one inverter each, and a second inverter drives the pull-up, so `lp` and `ln` see a load that does not depend on the state. With this and the reset fix in slicer-reset-memory, the bench measured ±1.4 mV of hysteresis at tt, but 5.9 mV at ss, where the latch nodes did not reset in time. With the fix in the note on the latch reset at ss, it reads 0.07 mV or less at every corner.
