#!/usr/bin/env python3
"""How often offset calibration's crossing is a tie at each corner, from the logic bench's block figures."""
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.figures import Figures  # noqa: E402
from tb.expect import tie_shares  # noqa: E402

SAMPLES = (64, 256, 2048, 65528)


def main():
    print("| Corner | Slicer | Noise, band (mV) | Step min / median / max (mV) | Tap LSB (mV) | "
          + " | ".join(f"Tied, lost at {n}" for n in SAMPLES) + " |")
    print("|---" * (5 + len(SAMPLES)) + "|")
    for corner in ("tt", "ss", "ff"):
        figures = Figures.read(json.loads((ROOT / "tests" / "cases" / f"blocks_{corner}.json").read_text()))
        sigma, band = figures.cal_noise(), figures.hysteresis_v / 2 + figures.resolve_v
        tap_lsb = (figures.tap_h1_v[1] - figures.tap_h1_v[0]) * 1e3
        for slicer, table in (("data", figures.trim_v), ("monitor", figures.monitor_threshold_v)):
            steps = np.diff(table) * 1e3
            shares = [tie_shares(table, sigma, band, n) for n in SAMPLES]
            print(f"| {corner} | {slicer} | {sigma * 1e3:.2f}, {band * 1e3:.2f} | "
                  f"{steps.min():.2f} / {np.median(steps):.2f} / {steps.max():.2f} | {tap_lsb:.2f} | "
                  + " | ".join(f"{100 * tied:.0f} %, {100 * lost:.0f} %" for tied, lost in shares) + " |")


if __name__ == "__main__":
    main()
