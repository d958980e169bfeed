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

The whole lane through the 2.0 m long-reach channel: block runs, the logic trained on the model through the same channel with its adaptation on (from boost 4 and tap 0), then 152 bits on transistors with the extracted termination, on the codes the logic chose. All three columns are from clean clones of commit 772c6c0: tt from `signoff sim signoff/lane.toml lane_long --corner tt` alone on an idle machine, ss and ff from `signoff run signoff/lane.toml --only spec` beside the other benches, which gave the same figures as the clean-clone CI of b06ae70. CI holds the errors, bits and agreement rows at ff and the split rows at ss.

| Item | tt | ss | ff |
|---|---|---|---|
| PRBS7 errors, bits compared | 0 of 152 | 0 of 152 | 0 of 152 |
| DFE-conditioned sampling margin, transistors | 56.95 mV | 58.49 mV | 49.92 mV |
| The same samples against zero thresholds | 28.47 mV | 19.74 mV | 25.77 mV |
| Channel h1 at the slicer input, from the waveform | 32.21 mV | 37.83 mV | 24.84 mV |
| The model's pulse h1 at the same boost and phase | 30.97 mV | 36.02 mV | 24.35 mV |
| The tap DAC's h1 at the loaded code | 28.48 mV | 38.75 mV | 24.15 mV |
| The model's margin on the same codes, bits and phase, agreement | 61.32 mV, 7.7 % | 59.08 mV, 1.0 % | 53.53 mV, 7.2 % |
| The logic's scanned margin through the registers, worse side | 59.20 mV | 49.55 mV | 46.96 mV |
| Split decisions: right, wrong, samples between the thresholds | 0, 0, 1 | 22, 0, 28 | 0, 0, 0 |
| Termination code, and the boost and tap the logic chose | 16, 7, 6 | 30, 6, 7 | 5, 7, 6 |
| Energy per bit | 4.62 pJ | 4.04 pJ | 5.35 pJ |
| CPU of the lane transient, of the whole bench | 561 s, 1003 s | 583 s, 1035 s | 610 s, 1137 s |

The lane carries PRBS7 error-free at every corner through twice the specification's loss, on codes its own logic chose, and the model agrees with the transistors within 8 % at every corner. At tt the tap the logic chose leaves one sample between the thresholds and at ff none, so `long_split_right` reads as missed there (`doc/failures/lane_long-split-band-edge.md`); it is held at ss, where the band holds 28 samples and 22 of them split the right way. The tt run of `signoff sim` therefore ended with exit status 1, its other four rows met. With E− and O− given the tap straight (the `dfe_threshold_swap` patch, run at ss on a copy by CI's fault check), the split row fails.

An earlier run, on commit 360c37b with the model's codes written before START (before the adaptation in the logic), gave 50.69, 50.66 and 44.77 mV at tt, ss and ff with agreements of 24.3, 21.0 and 20.4 % (`doc/failures/lane_long-model-agreement.md`).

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
