# threshold_at_slicer, attempt 3: the slicers clock before the search

Row `tap_threshold_at_slicer` (E+'s switching point within 1 ± 3 % of the tap DAC's v(thp) − v(thn), worst code at 8 mV or more). After attempt 2 it read −7.53 % at ss, because E+ read 0.65 mV under the DAC's value at codes 30 and 31 and 2.3 to 3.1 mV under it at the others (doc/failures/threshold-tap-two-states.md).

## What was traced

We copied the ss deck of the `threshold` bench and ran single cases with the same monitor codes beside them, saving each cycle's decisions of E+, O+, E− and O−, the latch, summing and tail nodes of E+ and O+, both pairs of pins and the tap DAC's core. The deck ran with the bench's own search, ending at 15.4 ns.

| Case alone at ss | First decision of E+ | E+ against the DAC's value |
|---|---|---|
| code 29 | 0 | −0.66 mV |
| code 28 | not traced | −0.67 mV |
| code 25 | 1 | −3.39 mV |

Code 29 read in the lower state in the bench and in the upper state alone, so the code alone does not pick the state. In the upper state the search stepped 12.7 mV up after the first decision, and E+ then decided 1 in every cycle to the end, down to 1.1 mV under the DAC's value. The last seven cycles, whose mean is the result, were a ramp rather than a dither. In the lower state E+ decided 1 at 0.95 mV under the DAC's value after three 0s, kept deciding 1 down to 3.6 mV under, and only then turned.

The pins showed why the ramp never turned. Before the first edge the threshold pins' common mode sat at the operating point's 1165.1 mV. After the first edge it was at 1153 mV, and the tap DAC's servo brought it back by 0.8 mV a cycle at first and 0.35 mV a cycle at 15 ns, to 1162.2 mV at 15 ns and 1167.3 mV at 55 ns. The DAC's core followed the pins within 0.3 mV. The input pins' common mode moved by less than 1.5 mV. So E+'s switching point moved through the whole search, and a search that came down from above followed it without catching up. Holding the floating tails of all five slicers at their clocked value (`.ic` at 0.695 and 0.699 V) left the drop unchanged, so the charge does not come only from the tail nodes.

## Cause and change

Each case started its transient from an operating point with the slicers at rest, while in the lane they clock the whole time that a threshold is used. The bench and the model's block runs (`threshold_searches` in `benches/blocks.py`) now clock the slicers for 20 ns at the DAC's value before the search starts, and average over the same last seven cycles after it. A unit test gives the stand-in slicer 5 mV of extra offset that decays over 5 ns from the first clock. The search returns the settled switching point within 0.1 mV, where the old start read 0.7 and 1.4 mV high at tap codes 2 and 31.

The length was set on single cases at ss, run as above with the clocks started 20 and 40 ns before the search.

| E+ or monitor against the DAC's value at ss | clocks 20 ns ahead | clocks 40 ns ahead |
|---|---|---|
| tap code 17 | −2.74 mV | −2.74 mV |
| tap code 25 | −3.08 mV | −2.84 mV |
| tap code 29 | −3.10 mV | −2.80 mV |
| tap code 31 | −2.91 mV | −2.55 mV |
| monitor code 0 at x2 | −11.78 mV | −11.87 mV |
| monitor code 8 at x2 | −7.32 mV | −7.32 mV |
| monitor code 127 at x2 | −6.10 mV | −6.10 mV |

The tap's top codes still move by 0.3 mV (0.2 % of their value) between 20 and 40 ns, while its common mode rises by about 3 mV. That is well inside the row, and 40 ns would add another 20 ns to every transient, so 20 ns was taken.

## Figures

| Worst error, % (`signoff sim signoff/lane.toml threshold --corner C`) | ss | tt | ff |
|---|---|---|---|
| tap, before | −7.53 | −0.92 | −1.01 |
| monitor x1, before | −1.28 | −1.00 | −0.34 |
| monitor x2, before | 1.68 | −1.33 | −0.80 |
| tap, after | −2.49 | −0.68 | −1.24 |
| monitor x1, after | 0.85 | −0.73 | −0.34 |
| monitor x2, after | 2.74 | −1.23 | −0.74 |
| unbracketed searches, after | 0 | 0 | 0 |

At ss the tap's switching points now lie 2.30 to 3.16 mV under the DAC's values with no step between codes. The worst code is code 2 (11.5 mV), 0.29 mV under the fit, which is the size of the search's own scatter between neighbouring codes (about ±0.15 mV). The monitor's x2 range moved from 1.68 to 2.74 %, at code 0 (−370 mV). The monitor's searches gave the same values with 20 and 40 ns of clocking, so that figure is the settled one. The bench took 10 min 20 s of CPU at ss (8 min 32 s before), 14 min 23 s at tt and 19 min 0 s at ff, on a machine loaded with other runs, against the bench's 30-minute limit.

The model's block runs had the same fault. Their deck from the `model` bench at ss (`thresholds.sp`, rerun alone with `ngspice -b`) read tap code 31 at 0.65 mV under the DAC's value with the old start and 2.92 mV under it with the new, and the monitor's code 0 at x2 at 0.48 and 11.98 mV under. The new start costs 2 min 40 s of CPU there against 1 min 12 s, once in each `model` and `lane` run. `signoff sim signoff/lane.toml model --corner ss` then read margin_mv = 168.04 (170.8 in the last clean-clone run) and met `margin_scan` and `ber_estimate`.

## Left open

The bench still clocks the slicers from ideal pulses through 50 Ω and biases them from ideal 20 µA sources. Single cases at ss with the lane's `clk_buf` and `bias` cells in their place (the other clock loads as in the `slicer_offset` bench, the search's gate moved 0.3 ns later to follow the buffer's delay, 20 ns of clocking) read E+ at −2.50, −3.66 and −3.86 mV against the DAC's value at codes 2, 25 and 29. The ideal clocks gave −2.66, −3.08 and −3.10 mV, and the bias mirror gave the DAC 1.2 % less value at code 29. Between codes 2 and 29 the error's slope is −0.9 % with the real cells and −0.3 % with the ideal ones. This was not taken into the bench here.

The DAC's value from the operating point also depends on the cases run before it. Tap code 29 gave 162.478 mV in the bench and 163.496 mV run alone, about the default relative tolerance of ngspice (1e-3) on a 1.2 V node. The switching point moved with it, so E+ read 3.09 and 3.10 mV under the DAC's value in the two runs, but single-case values in this record differ from the bench's by up to 1 mV in the DAC's value.
