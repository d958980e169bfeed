# CTLE peak outside 0.8 to 1.3 GHz at tt and ff

After the CTLE went to half the current (840 Ω loads, a 1.2 kΩ shunt, the degeneration at twice the resistance and half the capacitance), `ctle_peak` read 1.52 GHz at tt, 1.02 GHz at ss and 2.05 GHz at ff. The link model chooses boost 2 at tt and ss and boost 3 at ff, in each case a code whose pulse has a first post-cursor within 5 mV of zero, since the tap can't cancel a negative one. Only ss lands in the window.

The cause is how far the peak moves over the corners at a fixed code. From ss to ff it moves by 2.0 to 2.1 times, against the window's 1.63. The passives explain only part of it. With ideal loads, shunt and degeneration in place of the poly and MIM devices, the peak still moved 1.74 times, because the pair's gm sets the degeneration pole, (1 + gm·Rs/2)/(Rs·Cs), and the pair's gm rises 1.8 times from ss (7.3 mS at 105 °C and 0.55 mA a side) to ff (13.3 mS at −20 °C and 0.85 mA). Every change we tried moved the whole table and kept the spread. They were tried on a first version with 12.5 µm tail fingers and 3 µm pair fingers, whose table matched the built one to within one step of the 100-a-decade grid.

| Change (ctle_ac, codes 0 to 7) | ss | tt | ff |
|---|---|---|---|
| 1.2 kΩ shunt, as built | 1.15 to 0.81 GHz | 1.70 to 1.20 GHz | 2.46 to 1.74 GHz |
| 1.6 kΩ shunt | 1.10 to 0.78 | 1.59 to 1.15 | 2.30 to 1.62 |
| 2.0 kΩ shunt | 1.05 to 0.76 | 1.52 to 1.10 | 2.19 to 1.55 |
| 2.8 kΩ shunt | 0.98 to 0.71 | 1.45 to 1.05 | 2.05 to 1.48 |
| no shunt | 0.76 to 0.59 | not run | 1.52 to 1.18 |
| 0.1 pF MIM on each output | 0.93 to 0.69 | not run | 1.95 to 1.45 |
| half the degeneration resistance, twice the capacitance | 0.98 to 0.65 | 1.45 to 0.96 | 2.05 to 1.35 |

A lighter shunt could bring tt into the window (2.8 kΩ puts boost 2 at 1.29 GHz), but it raises the gain at every corner (with 2.4 kΩ the model's front-response decks rerun at tt gave an eye of 230 mV a side against 173 mV with 1.2 kΩ), and ff stays at 1.48 GHz or more. At ff, boost 3 would need its peak lowered by 37 %, and the same change would put ss under 0.8 GHz. So no sizing of this topology holds the window at all three corners with the codes the model picks.

This is not fixed. The row stays failing at tt and ff until the peak stops tracking gm and the poly together, for example with a pair bias that holds gm·Rs over the corners instead of the load drop alone, or until the boost code is chosen by the peak as well as by the eye.

A second attempt (recorded in `doc/attempts/ctle_peak-2-constant-gm.md`) found a cause this analysis had missed. The input transmission gates, bulk devices with their sources at the centre tap, read 405 Ω at ss and 130 Ω at ff, and at ss their pole pulled the peaks down by about a quarter. With the gates replaced by deep n-well lvt nfets, the pair biased by a constant-gm loop on the load poly (the replica loop now sets an output sink for the common mode only), and gate-oxide degeneration capacitors in place of the MIM ones, a fixed code moves 1.51 to 1.55 times from ss to ff. The chosen codes then peak at 0.833 GHz at ss, 1.049 GHz at tt and 1.232 GHz at ff, and every other CTLE row holds. The codes the model chooses with this cell are not known yet.

A design review of that cell then found the input nfets rising to 2.7 kΩ at ss on the high side of the swing, the sinks empty at ss with low poly, and the peak moving with mismatch in the gm loop. With a pfet beside each input nfet, lighter loads and a lighter shunt, and a larger gm loop with a branch ratio of 8, the chosen codes peak at 0.833, 1.025 and 1.204 GHz at ss, tt and ff, and at 0.814 to 1.261 GHz over 30 mismatch seeds a corner.

A third attempt (`doc/attempts/ctle_peak-3-lean-gm-loop.md`) ran the gm loop's 32-finger branch at an eighth of a side, which brought the cell to 1.50 mA at tt, and lightened the shunt to 3.1 kΩ after the model chose code 2 at ff. With the codes the model now chooses (1, 1 and 2 at ss, tt and ff) the peaks read 0.833, 1.049 and 1.232 GHz, and 0.818 to 1.268 GHz over 30 mismatch seeds a corner.
