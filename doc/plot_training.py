#!/usr/bin/env python3
"""Training trace: the termination code and the slicer trims against time, from a bench run's training.json."""
import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ["term", "E+ trim", "E- trim", "O+ trim", "O- trim", "monitor code"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a model or lane bench run")
    parser.add_argument("output")
    args = parser.parse_args()
    trace = np.array(json.loads((Path(args.run) / "training.json").read_text())["trace"], dtype=float)
    if trace.ndim != 2 or trace.shape[1] != len(COLUMNS) + 1 or len(trace) < 2:
        raise SystemExit("training.json has no usable trace")
    time_us = trace[:, 0] * 1e6

    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    axes[0].step(time_us, trace[:, 1], where="post", label=COLUMNS[0])
    for column in range(2, 6):
        axes[0].step(time_us, trace[:, column], where="post", label=COLUMNS[column - 1])
    axes[0].set_ylabel("code")
    axes[0].legend(fontsize=7, ncol=3)
    axes[1].step(time_us, trace[:, 6], where="post", color="C5", label=COLUMNS[5])
    axes[1].set_ylabel("monitor code")
    axes[1].set_xlabel("simulated time (us)")
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    main()
