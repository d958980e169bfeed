#!/usr/bin/env python3
"""Margin scan at one corner: monitor disagreements against the monitor code, both previous-bit classes.

The counts come from the link model's analog side on the codes the logic loaded in a model or lane
bench run (its blocks.json and training.json), counted as margin_scan counts them. The edges that the
logic read back through its registers are drawn over them.
"""
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.analog import AnalogSide, Pins  # noqa: E402

WORDS_PER_CODE = 64


def disagreements(side, pins, h1sign, time_s):
    """Counts of monitor-data disagreements at every monitor code, by data bit, for one class."""
    counts = np.zeros((128, 2), dtype=int)
    last = None
    for code in range(128):
        pins.mon_code, pins.h1sign = code, h1sign
        data, monitor = side.words(time_s, pins, WORDS_PER_CODE)
        time_s += WORDS_PER_CODE * 4e-9
        bits = data.reshape(-1)
        even = data[:, 0::2].reshape(-1)
        previous = np.concatenate([[last if last is not None else bits[0]], bits])[0:len(bits):2]
        last = bits[-1]
        wrong = monitor.reshape(-1) != even
        chosen = previous == h1sign
        for value in (0, 1):
            counts[code, value] = int(np.sum(wrong & chosen & (even == value)))
    return counts, time_s


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a model or lane bench run")
    parser.add_argument("output")
    args = parser.parse_args()
    folder = Path(args.run)
    params = json.loads((folder / "blocks.json").read_text())
    training = json.loads((folder / "training.json").read_text())

    side = AnalogSide(params, seed=1)
    # counted in the range the scan ended in, as its edges are read
    scan_range = int(training.get("mon_range", 0))
    zero_code = training["mon_zero_x2"] if scan_range else training["mon_zero"]
    pins = Pins(en=1, term=training["term"], boost=training["boost"], tap=training["tap"],
                trims=dict(training["trims"]), mon_range=scan_range)

    # en rises at 0, and the scan starts long after the centre tap has settled
    side.words(0.0, pins, 1)
    time_s = 50e-3
    one, time_s = disagreements(side, pins, 1, time_s)
    zero, time_s = disagreements(side, pins, 0, time_s)

    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    codes = np.arange(128)
    for axis, counts, name, prefix in ((axes[0], one, "previous bit 1, monitor at +h1", "one"),
                                       (axes[1], zero, "previous bit 0, monitor at -h1", "zero")):
        axis.step(codes, counts[:, 1], where="mid", label="data 1")
        axis.step(codes, counts[:, 0], where="mid", label="data 0")
        for edge in ("upper", "lower"):
            key = f"{prefix}_{edge}"
            code = training["scan"]["edges"][key]
            found = not training["scan"]["not_found"][key]
            axis.axvline(code, color="k", linestyle="-" if found else ":",
                         label=f"{edge} edge {'read' if found else 'not found, bound'}")
        axis.axvline(zero_code, color="grey", linewidth=0.8)
        axis.set_title(name, fontsize=9)
        axis.set_ylabel("disagreements")
        axis.legend(fontsize=7, loc="upper center")
    axes[1].set_xlabel(f"monitor code in the x{2 if scan_range else 1} range ({WORDS_PER_CODE} words a code)")
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    main()
