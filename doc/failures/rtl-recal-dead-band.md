# rtl: mission recalibration held the code inside the comparator's offset

The first mission run counted flipped decisions over both swap states at the present code c, eight with `cmp_swap` low and eight with it high, and moved up below 8 of 16 and down above 8 of 16 at c − 1. With a comparator offset the two swap states disagree on every code between the two trips, which reads exactly 8 of 16, so the run held any code within the offset of balance. The offset cancelled in the bring-up's sweep but not in mission. With +15 mV and the replica drifting 0.5 % a run, the code lagged the drift by the width of that band.

| Case | Full calibration at the end | Old run | New run |
|---|---|---|---|
| tt, +15 mV, replica drifting up, 12 runs | 21 | 19 | 21 |
| ss, +15 mV, replica drifting down, 12 runs | 23 | 26 | 23 |

A run now finds each pass's trip on its own, searching from c one code at a time within c ± 4, and moves one LSB toward the mean of the two trips, the same rounding as the full sweep. A pass that never flips in the window reads one past its top and one that starts flipped reads its bottom, so a replica that has drifted past the window still pulls the code the right way. The logic bench holds eight cases (±15 mV, both drift directions, tt and ss) to within one LSB of a full calibration on the model after 12 runs.
