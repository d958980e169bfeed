#!/usr/bin/env python3
"""Plot the differential insertion loss of the lane's channels, ladder against the continuous line."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.channel import CHANNEL_LENGTHS_M, ideal_s21, insertion_loss_db, named_channel  # noqa: E402


def main():
    frequency = np.geomspace(10e6, 5e9, 400)
    figure, (axes, below) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2), dpi=100,
                                         gridspec_kw={"height_ratios": [3, 1.3]})
    deepest = 0.0
    for colour, name in zip(("C0", "C1"), ("spec", "long")):
        params = named_channel(name)
        ladder = insertion_loss_db(params, frequency)
        ideal = -20 * np.log10(np.abs(ideal_s21(params, frequency)))
        at_nyquist = float(insertion_loss_db(params, 1e9))
        deepest = max(deepest, ladder.max(), ideal.max())
        label = f"{CHANNEL_LENGTHS_M[name]:g} m" + (" (long reach)" if name == "long" else "")
        axes.semilogx(frequency / 1e9, ideal, color="0.6", linewidth=3)
        axes.semilogx(frequency / 1e9, ladder, color=colour, label=f"{label}, ngspice ladder")
        axes.plot([1.0], [at_nyquist], "o", color=colour)
        axes.annotate(f"{at_nyquist:.2f} dB at 1 GHz", (1.0, at_nyquist), xytext=(0.04, at_nyquist + 4),
                      arrowprops={"arrowstyle": "->", "color": colour}, color=colour)

        # ladder against the line, with the 0.5 dB bound that holds up to 2 GHz
        below.semilogx(frequency / 1e9, ladder - ideal, color=colour)
    axes.plot([], [], color="0.6", linewidth=3, label="continuous line")
    axes.set_ylabel("Differential insertion loss (dB)")
    axes.set_xlim(frequency[0] / 1e9, frequency[-1] / 1e9)
    axes.set_ylim(0, deepest * 1.05)
    axes.invert_yaxis()
    axes.grid(True, which="both", linewidth=0.4)
    axes.legend(loc="lower left")
    axes.set_title("Channel loss, 50 ohm per leg, no pads (doc/plot_channel.py)", fontsize=10)
    below.plot([frequency[0] / 1e9, 2.0], [0.5, 0.5], "--", color="C3", linewidth=1)
    below.plot([frequency[0] / 1e9, 2.0], [-0.5, -0.5], "--", color="C3", linewidth=1)
    below.set_xlabel("Frequency (GHz)")
    below.set_ylabel("Ladder - line (dB)")
    below.grid(True, which="both", linewidth=0.4)
    figure.tight_layout()

    output = ROOT / "doc" / "figures" / "channel_loss.png"
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
