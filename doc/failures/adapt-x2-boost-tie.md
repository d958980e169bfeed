# Adaptation: boosts tie in the monitor's x2 steps

The first adaptation judged each scan by its worse side alone. On the 1 m channel at ff the eye (about 150 mV a side) is wider than the monitor's x1 reach, so every scan of the adaptation runs at x2, in steps of 4.2 mV at ff. The logic bench case at ff failed: the logic chose boost 4 where the model chooses boost 3, and the scanned margin at its codes was 141.7 mV against 150.1 mV at the model's, 8.4 mV apart against a tolerance of 8.2 mV (one x2 step and one tap LSB).

Boosts 3 and 4 both read 35 codes on their worse side (4410 in the adaptation's 40 µV units), so the tie went to boost 4, which the coarse sweep had scanned first. On the model their noise-free eyes are 151.4 and 145.6 mV. The difference lies in h1, which is −4.7 mV at boost 3 and −13.2 mV at boost 4 and which a tap of 0 or more cannot cancel.

The sum of the four sides did not break the tie the right way. It follows the mean eye, which is wider at boost 4 (19026 against 18774 units), and ignores the residual that costs boost 4 its worse side. We now break a tie in the worse side by the sum of the sides less four times |r|, the mean side less the residual, which follows the worse side without its quantisation. The case at ff then chose boost 3, tap 0, with 145.9 mV against 150.1 mV at the model's codes (the same codes, scanned twice).

Two scans at the same codes differ by a monitor step here, so the tolerance of one monitor step and one tap LSB leaves little room at x2. The choice between two boosts whose eyes differ by less than a step is left to the scan's noise.
