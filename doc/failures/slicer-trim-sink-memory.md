# slicer: long trim sinks gave the slicer a memory

With the nfet-referenced cascode bias (attempt 1 in the note on the crossed trim range), every row of the slicer bench was met, but `signoff sim -j 2 signoff/lane.toml slicer_offset --corner ss` printed a residual for only 2 of its 20 samples. Most of them stopped at the fine staircase of code 16. In sample 2 the slicer read 1 at +2 mV and 0 at +3 mV of input, going up and coming down alike, so its decisions alternated and the search took the point as unbracketed. A copy of the same deck with a 4 ps step ceiling in place of 25 ps gave exactly the same decisions, so the time step was not the cause.

## Cause

We saved every node of that transient and compared two cycles at the same input, one after a 0 and one after a 1. At the next rising clock the summing node `sp` and the sink drains behind it sat 5 to 6 mV higher after a 1, and `dip` − `din` read about −1.0 mV after a 1 against about −3.3 mV after a 0. The difference leans against the previous decision, and it is enough to flip a staircase in 1 mV steps.

The charge sits in the trim sinks. While the latch regenerates, `dip` and `din` fall below the summing nodes and pull them from about 0.33 V to 0.11 V through the cascodes, so the sinks go into triode and their drains see much of the channel. A 1.26/3.5 µm unit has 4.4 µm² of gate. During reset the summing nodes then charged back almost linearly (0.11 V to 0.33 V over the reset phase at ss, sample 2) and were still rising at the next edge, so how deep the last cycle had pulled each side carried over into the next precharge. The old cell, whose summing nodes sat at about 50 mV (ss_cold, see the note on the crossed trim range), had far less swing to recover.

## Fix

The sink units are now 1 by 1 µm, under a quarter of the old gate area, at a W/L of about three times the old one. We tried these, with the attempt-1 bias (foot 0.42/4 µm), in the slicer bench and in a copy of the mismatch deck (the signoff run folder's deck with the decisions printed, 20 seeds at ss):

| Sink unit | ss_cold code 0 / 31 (mV) | ff code 0 / 31 (mV) | ss mismatch samples with a residual |
|---|---|---|---|
| 1.26/3.5 µm (attempt 1) | −65.6 / +63.0 | −52.1 / +48.6 | 2 of 20 (signoff) |
| 0.42/1.17 µm, the old W/L | −27.0 / +24.5 | not run | 20 of 20 (copy) |
| 0.84/1.17 µm | −52.8 / +49.2 | −37.4 / +34.5 | 20 of 20 (copy) |
| 1/1 µm | −61.6 / +57.9 | −48.7 / +45.2 | 19 of 20 (signoff) |

The narrow unit at the old W/L carries 1.02 µA at ss_cold (operating point, 0.35 V on the drain) against 1.45 µA for the long one, and its range fell by more than its current did. So part of the old range came from the same dumped charge. The 1/1 µm unit gets the range back from current.

With 1/1 µm sinks the one sample left without a residual at ss (sample 17, −27.5 mV at code 16) failed for another reason. Its trim step between codes 16 and 22 was 5.8 to 8.4 mV (our copy of the deck, with a larger first jump to reach those codes). The bench's first jump, sized for 2 mV a code, took it to code 30, and neither the fine staircase nor the coarse one (±66 mV about the predicted 0.5 mV) found the switching point there. A shorter foot (0.42/2.5 µm) lowers the summing nodes, so that at ss the loaded side's sinks run just out of headroom toward the end codes. At code 0 the 16-unit sink's drain sits at 0.137 V against its 0.193 V saturation voltage (0.200 V with the 4 µm foot), and it carries 38.2 µA against 44.0 µA. That cuts the ss step from 6.12 to 4.89 mV while ff keeps −45.8/+42.8 mV. Sample 17 then steps about 6.1 mV a code near code 16, lands at +41.5 mV at code 28 and ends at code 20 with 0.5 mV. The figures of the kept cell are in the note on the crossed trim range.
