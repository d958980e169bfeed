#!/usr/bin/env python3
"""Eye at the slicer input from a lane bench run (its lane_summary.json and lane.txt)."""
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import lanemeasure as measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a lane bench run")
    parser.add_argument("output")
    args = parser.parse_args()
    folder = Path(args.run)
    summary = json.loads((folder / "lane_summary.json").read_text())
    names = ["v(xlane.outp)", "v(xlane.outn)"]
    data = measure.read_wrdata(folder / summary["waveform"], ["time"] + names)
    time = data["time"]
    diff = (data[names[0]] - data[names[1]]) * 1e3
    ui = summary["ui_s"]
    sampling = summary["centre_s"] + summary["sampling_offset_s"]
    figures = summary["figures"]

    # two UI around each sampling instant, after settling
    span = np.linspace(-ui, ui, 201)
    starts = sampling + ui * np.arange(int((summary["settled_s"] - sampling) / ui) + 1,
                                       int((summary["stop_s"] - ui - sampling) / ui) - 1)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for start in starts:
        axes.plot(span * 1e12, np.interp(start + span, time, diff), color="tab:blue", lw=0.5, alpha=0.4)
    h1 = figures["tap_dac_h1_mv"]
    for level in (h1, -h1):
        axes.axhline(level, color="tab:red", lw=0.8, ls="--")
    axes.axvline(0, color="black", lw=0.8)
    axes.set_xlabel("time from the slicer clock (ps)")
    axes.set_ylabel("CTLE output, differential (mV)")
    axes.set_title(f"Eye at the slicer input, {summary['corner']}, boost {figures['boost_code']}, "
                   f"margin {figures['sampling_margin_mv']:.0f} mV", fontsize=10)
    figure.text(0.01, 0.01, "benches/lane.py through signoff, plotted by doc/plot_eye.py; dashed: the tap DAC's thresholds ±h1",
                fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
