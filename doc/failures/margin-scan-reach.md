# Margin scan: the eye is wider than the monitor can reach

The logic bench's three bring-up cases (tt, ss, ff) fail on one check: the margin scan finds none of the four eye edges. The scan works as planned. It steps the monitor from its zero code until it sees a disagreement or reaches code 0 or 127, and at the range end it flags the edge as not found and reads the bound.

The cause is the eye. The plan budgeted about 80 mV a side at the slicer input at ss, and the monitor DAC (±160 mV plus ±h1, as the specification sets it) was sized for that. With the CTLE's DC gain of about 7 dB and 8 to 10 dB of peaking, the model's noise-free eye at the slicer input is about 358 mV a side at tt, 314 mV at ss and 333 mV at ff, against a monitor reach of about 140 to 160 mV beyond the data threshold. So the scan can only report that the margin is at least its reach.

The scanned margin is still a valid lower bound: no sample disagreed anywhere in the reach, so the row reads the bound and says so (`edges_not_found` in the model bench). To measure the eye itself, the signal at the slicers would have to shrink to within the monitor's reach (less CTLE gain), or the monitor would need a wider range than the specification gives it.

We took the first route. Two res_high_po legs across the CTLE outputs (255 Ω in all) bring the differential load to about a quarter of a load resistor, with no change to the common mode or the replica loop. The small-signal gain fell by 11 to 12 dB at DC and by 9 to 10 dB at 1 GHz at every code and corner (ctle_ac), less at 1 GHz because the lower load moved the output pole out. The slope of the DC transfer at boost code 4 went from 1.67 to 0.39 at tt, and the CTLE's limit from 1.21 to 0.32 V. The model now picks boost 2 at tt and ss and 3 at ff, with tap 0, and the scan finds all four edges at every corner:

| Corner | Noise-free eye, worse side | Widest side | Monitor reach on that side | Scanned margin | Margin at 1e-12 |
|---|---|---|---|---|---|
| tt | 102 mV | 109 mV | 160 mV | 97.5 mV | 84.1 mV |
| ss | 104 mV | 107 mV | 183 mV | 101.7 mV | 86.3 mV |
| ff | 93 mV | 101 mV | 140 mV | 87.9 mV | 72.1 mV |

The least room is at ff on the upper side of the previous-bit-0 class, where the noise-free side is 98 mV against a reach of 133 mV. The logic bench now passes all 18 cases.
