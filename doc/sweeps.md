# Longer sweeps

These runs take too long for CI, so each is a make target whose results are kept here with the run that made them. All ran on the cells, layout and logic of commit 0b5479f, the commit of the clean-clone run quoted in the README.

## The lane at the crossed corners (`make crossed-lane`)

The whole lane bench (block runs, the logic trained on the model, then 152 bits on transistors with the extracted termination) at the two crossings of `doc/crossed_corners.md` that reach the supply's low end, from `sweeps/crossed_lane.toml`.

| Item | ss_cold (ss, R and C high, 1.71 V, −20 °C) | ff_hot (ff, R and C low, 1.71 V, 105 °C) |
|---|---|---|
| PRBS7 errors, bits compared | 0 of 152 | 0 of 152 |
| Sampling margin, transistors and model | 110.3 and 113.2 mV | 80.2 and 83.6 mV |
| Model against transistors | 2.6 % | 4.3 % |
| Scanned margin through the registers | 109.6 mV | 78.5 mV |
| Energy per bit | 4.77 pJ | 5.77 pJ |
| Codes the logic loaded: termination, boost, tap | 25, 2, 0 | 9, 3, 0 |
| Monitor against data, wrong | 0 of 38 | 0 of 38 |
| Lane transient CPU | 358 s | 370 s |

Both crossings carry the data error-free. At ss_cold the slicers' trim range is short (`crossed:spec:slicer_trim_*`), but the offset calibration still found codes within it for this lane's nominal devices.

## Termination drift (`make drift`)

The drawn legs at tt, balanced at −20 °C and read at 105 °C with the same code (`term_legs` bench of `signoff/rx_term.toml`):

| Temperature | Code nearest 100 Ω | Rdiff there | Rdiff at the cold code |
|---|---|---|---|
| −20 °C | 14 | 100.36 Ω | 100.36 Ω |
| 105 °C | 19 | 99.28 Ω | 107.28 Ω |

One calibration does not hold over the temperature range (107.28 Ω is outside 100 Ω ± 5 %). The logic's periodic recalibration steps the code by at most one a run toward the mean of its two passes' trips, so it needs at least five runs (0.5 s at the default interval) to come back. The logic bench's drift cases show the tracking ending within one code of a full calibration with ±15 mV of comparator offset (review findings R8 and E1). The calibration itself was not run at the two temperatures.

## Bathtub (`make bathtub`)

The model at ss on the codes the logic trained (30, 2 and 0), with 2 mV rms of input noise and 10 ps rms of random jitter over 254,000 bits: the eye is 0.65 UI (325 ps) wide at an estimated 1e-12, drawn in `figures/bathtub_ss.png` by `doc/plot_bathtub.py` from the model bench's run of the README's `make test`.

## Slicer mismatch, 200 samples a corner (`make slicer-mismatch`)

The `slicer_offset` bench (one data slicer and its trim DAC under the kit's mismatch, the trim searched in each sample) with 200 fixed-seed samples a corner, run on the slicer cell of commit 2a28804 with the bench's clock load as it was then (33 fF for two slicers). Its clock load has since become 24.6 fF a slicer; the 20-sample row in CI runs on the new load.

| Corner | Worst residual after trim (row: at most 12 mV) | Untrimmed offset, range and sigma | Trim codes loaded |
|---|---|---|---|
| tt | 4.5 mV (sample 85) | −28.5 to +28.5 mV, σ 10.9 mV | 7 to 22 |
| ss | 4.5 mV (sample 65) | −30.0 to +29.5 mV, σ 10.9 mV | 8 to 20 |
| ff | 4.33 mV (sample 85) | −26.5 to +27.5 mV, σ 10.7 mV | 5 to 24 |

Every one of the 600 samples meets the residual row. The untrimmed sigma is above the plan's block budget of 10 mV at every corner (the 20-sample runs had read about 8 mV), although the ±40 mV trim range still covers every sample with 10 mV to spare. The model bench draws its five slicers' offsets from these sigmas. The run took 217 CPU minutes for the three corners.
