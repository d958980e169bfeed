# Longer sweeps

These runs take too long for CI, so each is a make target whose results are kept here with the run that made them. The crossed corners, the drift and the bathtub ran on the cells, layout and logic of commit 0b5479f; the later sections name their own commit.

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

## The long-reach lane at every corner (`make lane-long`)

The whole lane through the 2.0 m long-reach channel (block runs, the logic trained on the model through the same channel, then 152 bits on transistors with the extracted termination), `signoff sim signoff/lane.toml lane_long --corner C` at each corner on commit 360c37b. The logic then loaded the codes the model chose, written before START; the adaptation in the logic came later. CI holds the errors and agreement rows at ff and the split rows at ss.

| Item | tt | ss | ff |
|---|---|---|---|
| PRBS7 errors, bits compared | 0 of 152 | 0 of 152 | 0 of 152 |
| DFE-conditioned sampling margin, transistors | 50.69 mV | 50.66 mV | 44.77 mV |
| The same samples against zero thresholds | 22.37 mV | 17.32 mV | 20.76 mV |
| Channel h1 at the slicer input, from the waveform | 33.92 mV | 37.98 mV | 26.34 mV |
| The tap DAC's h1 at the loaded code | 28.32 mV | 33.34 mV | 24.01 mV |
| The model's margin on the same codes, bits and phase, agreement | 63.01 mV, 24.3 % | 61.30 mV, 21.0 % | 53.89 mV, 20.36 % |
| Split decisions: right, wrong, samples between the thresholds | 1, 0, 15 | 20, 0, 26 | 0, 0, 3 |
| Boost and tap loaded | 6, 6 | 5, 6 | 7, 6 |
| CPU of the lane transient, of the whole bench | 263 s, 451 s | 458 s, 795 s | 463 s, 984 s |

The lane carries PRBS7 error-free at every corner through twice the specification's loss. The model reads the long-reach eye 9 to 12 mV taller than the transistors, which is more than 20 % of a 45 to 51 mV margin (`doc/failures/lane_long-model-agreement.md`). At tt and ff the few samples between the thresholds lie within 6 mV of one, so the split decisions are counted at ss, where the band holds 26 samples (`doc/failures/lane_long-split-band-edge.md`). With E− and O− given the tap straight (the `dfe_threshold_swap` patch, run at ss on a copy), the right splits fell from 20 to 0 and the lane made 10 errors.

## The long-reach length (`make reach`)

The length rule on the model: the 1 m front of each corner's block runs times s21(L)/s21(1 m), the model's reference codes, and the margin at an estimated 1e-12 with 2 mV rms input noise and 10 ps rms jitter (benches/reach.py, on the block files in tests/cases). ff is the worst corner at every length. The rule takes the longest length with 15 mV or more there.

| Length | tt: boost/tap, 1e-12 / noise-free / tap 0 (mV) | ss | ff |
|---|---|---|---|
| 1.0 m | 2/0, 145.5 / 173.1 / 173.1 | 2/1, 149.3 / 176.8 / 175.2 | 3/0, 124.5 / 151.4 / 151.4 |
| 1.5 m | 4/4, 68.1 / 100.4 / 81.5 | 4/5, 74.0 / 104.0 / 78.6 | 7/2, 61.9 / 93.5 / 86.4 |
| 1.8 m | 5/6, 41.3 / 73.7 / 48.7 | 4/7, 48.1 / 77.9 / 44.1 | 7/5, 36.1 / 67.4 / 48.6 |
| 1.9 m | 6/6, 36.5 / 69.1 / 44.2 | 5/7, 39.8 / 70.1 / 34.7 | 7/6, 28.2 / 59.4 / 38.9 |
| 2.0 m | 6/6, 28.9 / 63.5 / 35.2 | 5/6, 30.8 / 62.0 / 29.5 | 7/6, 22.7 / 54.1 / 29.6 |
| 2.1 m | 6/6, 22.8 / 56.9 / 28.6 | 7/7, 24.2 / 55.6 / 17.8 | 7/6, 14.6 / 45.8 / 23.8 |

At 2.0 m the front measured through the long channel (`python3 benches/reach.py --confirm`) gives 28.93, 30.81 and 22.74 mV at tt, ss and ff, within 0.02 mV of the estimate.
