#!/usr/bin/env python3
"""Long-reach length from the model's margin at an estimated 1e-12, at every corner."""
import argparse
import copy
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import link  # noqa: E402
from model.channel import CHANNEL_LENGTHS_M, ChannelParameters, s21  # noqa: E402
from model.figures import FigureError, Figures  # noqa: E402

CORNERS = ("tt", "ss", "ff")
CASES = ROOT / "tests" / "cases" / "blocks_{corner}.json"
LONG_CASES = ROOT / "tests" / "cases" / "blocks_long_{corner}.json"
FIRST_LENGTH_M = 1.0
LENGTH_STEP_M = 0.1
MAX_LENGTHS = 31            # 1.0 to 4.0 m
REQUIRED_MARGIN_V = 0.015
SEED = 1

# The rule is stated at these, whatever a block file's own noise section holds
NOISE = {"input_rms_v": 0.002, "jitter_rms_s": 10e-12}


class ReachError(ValueError):
    pass


def grid(first=FIRST_LENGTH_M, step=LENGTH_STEP_M, count=MAX_LENGTHS):
    if count < 1 or step <= 0:
        raise ReachError("the length grid needs a positive step and at least one length")
    return [round(first + index * step, 6) for index in range(count)]


def load(path, corner):
    """Block figures of one corner from a JSON file, checked as the model reads them."""
    try:
        params = json.loads(Path(path).read_text())
    except OSError as failure:
        raise ReachError(f"cannot read {path}: {failure}") from None
    except json.JSONDecodeError as failure:
        raise ReachError(f"{path} is not JSON: {failure}") from None
    try:
        figures = Figures.read(params)
    except FigureError as failure:
        raise ReachError(f"{path}: {failure}") from None
    if figures.corner != corner:
        raise ReachError(f"{path} holds corner {figures.corner!r}, not {corner!r}")
    return params


def channel_ratio(frequency, length, reference_length):
    """s21 of the stripline at length over s21 at the reference length, both into the pads."""
    def through(metres):
        return s21(ChannelParameters(length=metres), frequency, load_capacitance=link.PAD_CAPACITANCE)
    return through(length) / through(reference_length)


def through_length(params, length):
    """The block figures with the front response moved from its own channel to another length
    of the same stripline, and the noise the rule is stated at."""
    figures = Figures.read(params)
    ratio = channel_ratio(figures.frequency_hz, length, figures.channel_length_m)
    moved = copy.deepcopy(params)
    for code, response in figures.front.items():
        scaled = response * ratio
        moved["front"]["boost"][str(code)] = {"re": scaled.real.tolist(), "im": scaled.imag.tolist()}
    moved["channel"] = {"name": f"estimate at {length:g} m", "length_m": float(length)}
    moved["noise"] = dict(NOISE)
    return moved


def margins(params):
    """The model's codes and margins: at 1e-12 with noise, and noise-free with the tap and with tap 0."""
    codes = link.choose_codes(params)
    estimate = link.ber_margin(params, codes, seed=SEED)
    model = link.Link(params)
    return dict(boost=codes["boost"], tap=codes["tap"], ber_margin_v=estimate["margin_v"],
                dfe_margin_v=model.eye_with_tap(codes["boost"], codes["tap"]),
                tap0_margin_v=model.eye_with_tap(codes["boost"], 0))


def worst_corner(results):
    """Corner with the least margin at 1e-12. A tie goes to the corner named first in CORNERS."""
    if not results:
        raise ReachError("no corner to judge")
    order = {name: index for index, name in enumerate(CORNERS)}
    return min(results, key=lambda name: (results[name]["ber_margin_v"], order.get(name, len(order))))


def search(evaluate, corners=CORNERS, lengths=None, required=REQUIRED_MARGIN_V):
    """Rows of every length tried and the longest length whose worst corner keeps the required margin.

    Lengths are tried in order and the search stops at the first that falls short, so the length
    chosen is one below which every length on the grid passed. evaluate(corner, length) returns
    a margins() dict.
    """
    lengths = grid() if lengths is None else list(lengths)
    if not lengths or any(later <= earlier for earlier, later in zip(lengths, lengths[1:])):
        raise ReachError("lengths must be a non-empty rising list")
    rows, chosen = [], None
    for length in lengths:
        results = {corner: evaluate(corner, length) for corner in corners}
        for corner, result in results.items():
            if not all(math.isfinite(result[key]) for key in ("ber_margin_v", "dfe_margin_v", "tap0_margin_v")):
                raise ReachError(f"{corner} at {length:g} m gave a non-finite margin")
        worst = worst_corner(results)
        rows += [dict(length_m=length, corner=corner, worst=corner == worst, **result)
                 for corner, result in results.items()]
        if results[worst]["ber_margin_v"] < required:
            if chosen is None:
                raise ReachError(f"{worst} leaves {results[worst]['ber_margin_v'] * 1e3:.1f} mV at "
                                 f"{length:g} m, the shortest length tried")
            return rows, chosen, worst
        chosen = length
    raise ReachError(f"every length up to {lengths[-1]:g} m keeps the margin, so the grid ends too soon")


def confirm(params, measured, corners=CORNERS):
    """Margins on the front measured through the long-reach channel against the estimate from the
    1 m front at the same length, for each corner.

    measured holds each corner's block figures with the front taken through the long-reach channel
    at its present length, and params the same corner's figures on the 1 m channel.
    """
    length = CHANNEL_LENGTHS_M["long"]
    rows = []
    for corner in corners:
        channel = measured[corner].get("channel", {})
        if channel.get("name") != "long" or channel.get("length_m") != length:
            raise ReachError(f"the {corner} long-reach front was taken through {channel.get('name')!r} at "
                             f"{channel.get('length_m')} m, not the long-reach channel at {length:g} m")
        estimate = margins(through_length(params[corner], length))
        real = margins(through_length(measured[corner], length))
        rows.append(dict(corner=corner, length_m=length, estimate=estimate, real=real))
    worst = min(rows, key=lambda row: row["real"]["ber_margin_v"])
    return rows, worst["corner"]


def confirm_table(rows):
    lines = [f"{'corner':>6} {'length':>7} {'codes est.':>10} {'codes AC':>9} {'1e-12 est. (mV)':>16} "
             f"{'1e-12 AC (mV)':>14} {'difference (mV)':>16}"]
    for row in rows:
        estimate, real = row["estimate"], row["real"]
        lines.append(f"{row['corner']:>6} {row['length_m']:6.1f}m {estimate['boost']:>5d}/{estimate['tap']:<4d} "
                     f"{real['boost']:>4d}/{real['tap']:<4d} {estimate['ber_margin_v'] * 1e3:16.1f} "
                     f"{real['ber_margin_v'] * 1e3:14.1f} "
                     f"{(real['ber_margin_v'] - estimate['ber_margin_v']) * 1e3:16.2f}")
    return "\n".join(lines)


def table(rows):
    lines = [f"{'length':>7} {'corner':>6} {'boost':>5} {'tap':>4} {'1e-12 (mV)':>11} "
             f"{'DFE (mV)':>9} {'tap 0 (mV)':>11}"]
    for row in rows:
        lines.append(f"{row['length_m']:6.1f}m {row['corner']:>6} {row['boost']:5d} {row['tap']:4d} "
                     f"{row['ber_margin_v'] * 1e3:11.1f} {row['dfe_margin_v'] * 1e3:9.1f} "
                     f"{row['tap0_margin_v'] * 1e3:11.1f}" + ("  worst" if row["worst"] else ""))
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", default=str(CASES),
                        help="block files, with {corner} for the corner (default tests/cases/blocks_{corner}.json)")
    parser.add_argument("--confirm", nargs="?", const=str(LONG_CASES), metavar="LONG_CASES",
                        help="check the length set in model/channel.py on the fronts measured through it "
                             "(default tests/cases/blocks_long_{corner}.json) in place of the search")
    parser.add_argument("--json", help="also write the rows and the length chosen to this file")
    options = parser.parse_args(arguments)
    try:
        params = {corner: load(options.cases.format(corner=corner), corner) for corner in CORNERS}
        if options.confirm:
            measured = {corner: load(options.confirm.format(corner=corner), corner) for corner in CORNERS}
            rows, worst = confirm(params, measured)
        else:
            rows, chosen, worst = search(lambda corner, length: margins(through_length(params[corner], length)))
    except (ReachError, FigureError) as failure:
        print(f"reach: {failure}", file=sys.stderr)
        return 1

    if options.confirm:
        print(confirm_table(rows))
        left = next(row for row in rows if row["corner"] == worst)["real"]["ber_margin_v"]
        print(f"long_reach_measured_margin_mv = {left * 1e3:.1f}")
        if options.json:
            Path(options.json).write_text(json.dumps(dict(rows=rows, worst=worst), indent=1))
        if left < REQUIRED_MARGIN_V:
            print(f"reach: {worst} leaves {left * 1e3:.1f} mV at 1e-12 through the measured long-reach front, "
                  f"under {REQUIRED_MARGIN_V * 1e3:g} mV", file=sys.stderr)
            return 1
        return 0

    print(table(rows))
    print(f"long_reach_length_m = {chosen:g}")
    print(f"{rows[-1]['length_m']:g} m leaves less than {REQUIRED_MARGIN_V * 1e3:g} mV at {worst}")
    if options.json:
        Path(options.json).write_text(json.dumps(dict(rows=rows, length_m=chosen, worst=worst), indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
