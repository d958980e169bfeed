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

One calibration does not hold over the temperature range (107.28 Ω is outside 100 Ω ± 5 %). The logic's periodic recalibration steps the code by at most one a run, so five runs bring it back (review finding R8). The calibration itself was not run at the two temperatures.

## Bathtub (`make bathtub`)

The model at ss on the codes the logic trained (30, 2 and 0), with 2 mV rms of input noise and 10 ps rms of random jitter over 254,000 bits: the eye is 0.65 UI (325 ps) wide at an estimated 1e-12, drawn in `figures/bathtub_ss.png` by `doc/plot_bathtub.py` from the model bench's run of the README's `make test`.

## Slicer mismatch, 200 samples a corner (`make slicer-mismatch`)

Not run to the end. A first run at tt was stopped after about 10 samples, because the slicer's trim bias and sinks were then changed to restore its range at ss, 1.71 V and −20 °C, which made those samples stale. The changed cell has been run with the 20 samples a corner that CI holds (worst residual 2.5, 3.5 and 1.8 mV at tt, ss and ff in its design runs); the 200-sample run waits for a session with the cores to spare (about 90 CPU minutes a corner).
