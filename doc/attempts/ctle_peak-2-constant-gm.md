# ctle_peak, attempt 2: constant gm on the load poly, gate degeneration capacitors, deep n-well input switches

Row `ctle_peak` (the CTLE's peak between 0.8 and 1.3 GHz at the boost code the link model chooses, 2 at tt and ss, 3 at ff).

Before this attempt the chosen codes peaked at 1.52 GHz at tt, 1.02 GHz at ss and 2.05 GHz at ff. We took the spread apart by running the `ctle_ac` deck on copies of the cell with ideal parts swapped in. Ideal degeneration capacitors alone took the ratio of ff's code 3 to ss's code 2 from 2.0 to 1.82, and a constant-gm bias with ideal loop amplifiers on top of that only to 1.62. The rest came from the input isolation. Its transmission gates, bulk lvt nfets with a pfet beside them, read 405 Ω at ss, 228 Ω at tt and 130 Ω at ff, because their sources sit at the 0.9 V centre tap with the body at ground. At ss the gate node was 3 dB down at 3 GHz, which pulled the ss peaks down by a quarter, and with a 1 Ω bypass across each gate the ratio fell to 1.38.

The cell as built now has three changes, and every port, the `cal` isolation and the replica loop stay.

- The pair's tail gate comes from a constant-gm loop. One pair finger and four pair fingers run from matched tail replicas, the four behind a 1.52 kΩ piece of the load poly, and a pfet amplifier sets the tail gate where the resistor's drop equals the difference of their Vgs. gm of the pair times its load then reads 7.8, 7.6 and 7.2 at ss, tt and ff, against 7.2, 8.6 and 9.5 before (operating point of the `ctle_ac` deck).
- The replica loop now trims only the common mode. The pair's current no longer fills 0.32 of vdd on the loads, so an nfet sink on each output adds the rest, and the loop sets it through a sink in the 1/8 replica. The sink carries 14 µA at ss, 0.13 mA at tt and 0.24 mA at ff, against a load current of 0.35 to 0.55 mA.
- The degeneration capacitors are nfet gate capacitors from each source to a gate node (vdd for the fixed part, the boost bit for a step), since the gate oxide moves 2 % over the corners and the MIM 28 %. The input switches are lvt nfets alone, 20 µm wide, in a deep n-well whose p-well is the centre tap, as in the termination legs.

With gm pinned to the poly, every time constant scales with the loads, so the loads, degeneration, gm resistor and shunt were made 1.6 times larger (loads 1.29 kΩ, degeneration unit 450 Ω, shunt about 2.0 kΩ) to bring tt down to 1.05 GHz. The shunt is 15 % lighter still than the plain scaling gives, which returns the gain that the lower gm*R at tt and ff had lost.

Peaks in GHz per boost code, `ctle_ac` (`signoff sim signoff/lane.toml ctle_ac --corner C`):

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| ss, before | 1.150 | 1.073 | **1.025** | 0.979 | 0.935 | 0.893 | 0.853 | 0.814 |
| tt, before | 1.701 | 1.588 | **1.516** | 1.448 | 1.383 | 1.321 | 1.261 | 1.204 |
| ff, before | 2.459 | 2.295 | 2.142 | **2.045** | 1.953 | 1.865 | 1.781 | 1.741 |
| ss, after | 0.935 | 0.872 | **0.833** | 0.796 | 0.760 | 0.742 | 0.709 | 0.677 |
| tt, after | 1.177 | 1.098 | **1.049** | 0.979 | 0.957 | 0.914 | 0.872 | 0.833 |
| ff, after | 1.448 | 1.351 | 1.290 | **1.232** | 1.177 | 1.124 | 1.073 | 1.025 |

The chosen code is in bold. From ss to ff a fixed code now moves 1.51 to 1.55 times, against 2.09 to 2.14 before and the window's 1.63, and the row holds at all three corners with the codes as chosen before. The margins are thin at ss (0.833 GHz) and ff (1.232 GHz), so a code chosen one step higher at ss (code 3, 0.796 GHz) or one step lower at ff (code 2, 1.290 GHz) would sit at or past an edge. The model bench was not rerun, so the codes it chooses with this cell are not known yet.

The gain follows gm*R, so it now falls slightly from ss to ff where it used to rise. Peak gains per code (codes 0 to 7) read 6.5 to 7.8 dB at ss (5.2 to 6.6 before), 6.0 to 7.3 dB at tt (5.9 to 7.4) and 5.2 to 6.4 dB at ff (5.9 to 7.3). DC gains moved by +1.4, +0.8 and +0.3 dB at code 0. So ss gained 1.2 to 1.4 dB and ff lost 0.7 to 0.9 dB. A generic poly gm resistor, whose spread is wider than the loads', would tilt gm*R back towards ff by about 0.7 dB, but it would move the ff peak up by about as much, and it was not tried.

The CTLE rows at ss, tt and ff (`signoff sim signoff/lane.toml ctle_op --corner C`, `ctle_cal` likewise):

| Row | ss | tt | ff |
|---|---|---|---|
| ctle_current (mA) | 0.938 | 1.114 | 1.337 |
| ctle_output_cm (V) | 1.159 | 1.225 | 1.295 |
| ctle_headroom (mV) | 119.9 | 201.5 | 297.5 |
| ctle_startup (ns) | 802.9 | 49.1 | 46.3 |
| ctle_off_current (nA) | 28.1 | 0.81 | 0.12 |
| ctle_cal_residual (mV) | 0.119 | 0.079 | 0.040 |

At ss the sink is nearly off, so the common mode sits 3.6 mV under its target and settles slowly, which is why start-up takes 803 ns there. The input capacitance per pad fell from 158 to 165 fF to 128 to 145 fF.

The `termination` bench at ff (`signoff sim signoff/lane.toml termination --corner ff`, 18 CPU minutes) read a return loss of 20.24 dB and 100.33 Ω. The logic it trains on the model there settled on boost code 2 at ff at all three comparator offsets, where the model bench had chosen 3 with the old cell. Code 2 peaks at 1.290 GHz at ff, inside the window by 10 MHz, so the `model` bench must be rerun at each corner before `chosen_ff` is changed.

This cell is not in the lane. A design review of the changed plan (design review, "Review of the constant-gm CTLE") found that it does not hold: mismatch in the gm loop moves gm·R_load from 4.8 to 8.9 at tt (C2), the sinks run out at ss with low poly and mismatch or a 55 mV supply droop (C3), and the nfet-only input switch reads 2.4 kΩ at 1.1 V at ss (C8). The best figure in the lane stays that of attempt 1.
