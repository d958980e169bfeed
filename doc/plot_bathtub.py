#!/usr/bin/env python3
"""Bathtub of the link model from a model or lane bench run (its blocks.json and training.json)."""
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import link  # noqa: E402

SEED = 1
FLOOR = 1e-20


def opening(offsets, rates, target):
    """Width of the span around the centre where the rate stays at or under the target."""
    offsets, rates = np.asarray(offsets), np.asarray(rates)
    centre = int(np.argmin(np.abs(offsets)))
    if rates[centre] > target:
        return 0.0
    low = high = centre
    while low > 0 and rates[low - 1] <= target:
        low -= 1
    while high < len(rates) - 1 and rates[high + 1] <= target:
        high += 1
    if low == 0 or high == len(rates) - 1:
        raise ValueError("the sweep does not reach past the target on both sides")
    return float(offsets[high] - offsets[low])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a model or lane bench run")
    parser.add_argument("output")
    parser.add_argument("--periods", type=int, default=link.BER_PERIODS)
    args = parser.parse_args()
    folder = Path(args.run)
    params = json.loads((folder / "blocks.json").read_text())
    training = json.loads((folder / "training.json").read_text())
    codes = dict(term=training["term"], boost=training["boost"], tap=training["tap"])
    ui = params["ui_s"]

    offsets = np.linspace(-0.6 * ui, 0.6 * ui, 121)
    result = link.bathtub(params, codes, SEED, offsets, periods=args.periods)
    rates = np.maximum(result["error_rate"], FLOOR)
    width = opening(offsets, result["error_rate"], link.BER_TARGET)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogy(offsets / ui, rates, color="tab:blue")
    axes.axhline(link.BER_TARGET, color="tab:red", lw=0.8, ls="--")
    axes.set_ylim(FLOOR, 1)
    axes.set_xlabel("sampling instant from the eye's centre (UI)")
    axes.set_ylabel("estimated error rate")
    axes.set_title(f"{params['corner']}, codes {codes['term']}/{codes['boost']}/{codes['tap']}: "
                   f"{width / ui:.2f} UI open at 1e-12 ({result['noise_rms_v'] * 1e3:.0f} mV rms, "
                   f"{result['jitter_rms_s'] * 1e12:.0f} ps rms, {result['bits']} bits)", fontsize=9)
    axes.grid(True, which="major", alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"opening_1e12_ui = {width / ui:.4f}")
    print(f"opening_1e12_ps = {width * 1e12:.1f}")


if __name__ == "__main__":
    main()
