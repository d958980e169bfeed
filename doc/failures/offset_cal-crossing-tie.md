# offset_cal: a tie at the crossing cannot tell the nearer code

With distinct offsets on the five slicers (+20, −15, +8, −25 and +30 mV) and 64 samples a code, the E− sweep at tt read all ones at code 19 and none at code 20. The judge loads the lower code on a tie, so TRIM_EN took 19, whose switching point sits at −1.94 mV, where code 20 sits at +1.28 mV. At ss E+ did the same, loading code 8 at −2.60 mV where code 9 gives +0.71 mV. At ff every register happened to land on the nearest code.

With `cal` set the slicers see only the CTLE's own noise, 0.30, 0.35 and 0.25 mV rms at tt, ss and ff, against median trim steps of 4.0, 2.9 and 3.5 mV. A code's count moves off all ones or none only within two to four sigma of its switching point, so at most crossings the two codes read N and 0, and the counts hold nothing about which point lies nearer zero. `python3 tb/ties.py` gives the share of offsets, spread evenly over the trim range, at which the crossing ties, and the share at which the tie also leaves the lower code the farther one:

| Corner | Slicer | Noise, band (mV) | Step min / median / max (mV) | Tap LSB (mV) | Tied, lost at 64 | Tied, lost at 256 | Tied, lost at 2048 | Tied, lost at 65528 |
|---|---|---|---|---|---|---|---|---|
| tt | data | 0.30, 0.01 | 1.72 / 4.00 / 5.22 | 4.77 | 62 %, 31 % | 54 %, 27 % | 44 %, 22 % | 32 %, 16 % |
| tt | monitor | 0.30, 0.01 | 2.49 / 2.49 / 2.57 | 4.77 | 43 %, 22 % | 32 %, 16 % | 17 %, 8 % | 0 %, 0 % |
| ss | data | 0.35, 0.24 | 1.81 / 2.93 / 4.43 | 5.40 | 62 %, 31 % | 52 %, 26 % | 38 %, 19 % | 21 %, 11 % |
| ss | monitor | 0.35, 0.24 | 2.81 / 2.81 / 3.44 | 5.40 | 60 %, 30 % | 49 %, 24 % | 34 %, 17 % | 14 %, 7 % |
| ff | data | 0.25, 0.05 | −1.67 / 3.47 / 6.25 | 4.25 | 70 %, 35 % | 63 %, 32 % | 55 %, 28 % | 43 %, 22 % |
| ff | monitor | 0.25, 0.05 | 1.81 / 2.21 / 2.22 | 4.25 | 50 %, 25 % | 39 %, 20 % | 25 %, 12 % | 6 %, 3 % |

A recount of the two codes with more samples only reaches further into the tails of the noise. Even at the largest OFFSET_SAMPLES (65528) a third of the data crossings at tt and 43 % at ff still tie, and the result would rest on Gaussian tails at four sigma that the transistors need not have. For the tt miss above, code 20 lies 4.2 sigma above zero, which needs about 80000 samples before one of them reads a one.

The lane has no known fraction of a step to shift a threshold by either. The tap DAC's step is larger than a trim step, and it moves E+ and O+ only up and E− and O− only down. At the code above an E+ crossing every tap setting therefore reads no ones whatever that code's point is, and the same holds for E− below its crossing, so the far side of the crossing can't be measured at all. The monitor can be moved both ways with `h1sign`, but the tap step is 1.92 monitor steps at every corner, so one tap code moves it by nearly a whole number of its own steps, and a finer fraction would rest on both DACs' untrimmed tables over many codes.

The judge therefore keeps the lower code on a tie. A tie leaves up to a whole trim step less about two sigma where the nearest code leaves half a step at most. The cases `distinct_offsets_tt` and `distinct_offsets_ss` stay in the logic bench as listed misses.
