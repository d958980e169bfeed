#!/usr/bin/env python3
"""Training trace: the termination code, the slicer trims and the monitor code and range against time, from a bench run's training.json.

The centre-tap settle wait (milliseconds with nothing moving) is cut out of the time axis, so the
termination calibration is drawn before it and the offset calibration and scan after it.
"""
import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ["term", "E+ trim", "E- trim", "O+ trim", "O- trim", "monitor code", "monitor range"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a model or lane bench run")
    parser.add_argument("output")
    args = parser.parse_args()
    trace = np.array(json.loads((Path(args.run) / "training.json").read_text())["trace"], dtype=float)
    if trace.ndim != 2 or trace.shape[1] != len(COLUMNS) + 1 or len(trace) < 3:
        raise SystemExit("training.json has no usable trace")

    # the settle wait is the longest gap between two entries
    gap = int(np.argmax(np.diff(trace[:, 0])))
    before, after = trace[:gap + 1], trace[gap + 1:]
    figure, axes = plt.subplots(1, 3, figsize=(9.6, 3.6), gridspec_kw=dict(width_ratios=[1, 1.4, 1.4]))

    axes[0].step(before[:, 0] * 1e6, before[:, 1], where="post", label=COLUMNS[0])
    axes[0].set_title("termination calibration", fontsize=9)
    axes[0].set_xlabel("time (us)")
    axes[0].set_ylabel("code")

    start = after[0, 0]
    for column in range(2, 6):
        axes[1].step((after[:, 0] - start) * 1e6, after[:, column], where="post", label=COLUMNS[column - 1])
    axes[1].set_title(f"offset calibration, {start * 1e3:.1f} ms on", fontsize=9)
    axes[1].set_xlabel("time after the settle wait (us)")
    axes[1].legend(fontsize=7)

    axes[2].step((after[:, 0] - start) * 1e6, after[:, 6], where="post", color="C5")
    axes[2].set_title("monitor zero search, adaptation\nand margin scan", fontsize=9)
    axes[2].set_xlabel("time after the settle wait (us)")
    axes[2].set_ylabel("monitor code")

    # shade the stretches spent in the x2 range
    wide = after[:, 7] > 0.5
    times = (after[:, 0] - start) * 1e6
    for index in np.flatnonzero(wide & ~np.r_[False, wide[:-1]]):
        end = index + int(np.argmin(wide[index:])) if not wide[index:].all() else len(times) - 1
        axes[2].axvspan(times[index], times[end], color="C7", alpha=0.2, lw=0, label="x2 range")
    if wide.any():
        handles, labels = axes[2].get_legend_handles_labels()
        axes[2].legend(handles[:1], labels[:1], fontsize=7)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    main()
