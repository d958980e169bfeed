# Margin scan runs out of reach with the half-current CTLE

With the half-current CTLE and its 1.2 kΩ shunt, the model's noise-free eye at the slicers is 173 mV a side at tt (boost 2, tap 0), 177 mV at ss (boost 2, tap 1) and 151 mV at ff (boost 3, tap 0), where the 255 Ω shunt left about 100 mV. The monitor DAC still spans ±160 mV, so the scan in the model bench runs to the end of its range on most sides:

| Corner | Edges not found | Scanned margin | Margin at 1e-12 |
|---|---|---|---|
| tt | 4 of 4 | 154.8 mV (bound) | 144.3 mV |
| ss | 1 of 4 (previous bit 1, lower side) | 174.8 mV | 148.1 mV |
| ff | 4 of 4 | 131.1 mV (bound) | 124.5 mV |

At ss the three edges found lie at codes 122, 123 and 1 against a zero at 62. The `margin_scan` row still holds, since a side with no edge in reach reads as its bound, but that is a lower bound and not the eye.

We keep the eye. Shrinking it again to fit the monitor would throw away the gain that the current now buys. The fix is the monitor's ×2 range, which gives about twice the reach at every corner, and then every edge should be found.
