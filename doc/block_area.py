#!/usr/bin/env python3
"""Device area of every leaf block, from its SPICE subcircuit (an estimate, not a drawn area).

A transistor counts its gate and its drain and source areas (w*l + ad + as), a poly resistor its
body and two 2.08 um heads, a MIM capacitor and a diode their own area. Wiring, wells, taps and
spacing are not counted, so a drawn block is several times larger.
"""
import re
import sys
from pathlib import Path

HEAD_UM = 2.08
PARAMETER = re.compile(r"(\w+)=(\{[^}]*\}|[^\s{}]+)")


class AreaError(Exception):
    pass


def device_area(model, values, name):
    def need(*keys):
        missing = [key for key in keys if key not in values]
        if missing:
            raise AreaError(f"{name}: no {', '.join(missing)}")
        return [values[key] for key in keys]

    if "fet_" in model:
        w, l, ad, as_ = need("w", "l", "ad", "as")
        return w * l + ad + as_
    if "res_" in model:
        w, l = need("w", "l")
        return w * (l + 2 * HEAD_UM)
    if "cap_mim" in model:
        w, l = need("w", "l")
        return w * l
    if "diode" in model:
        return need("area")[0]
    raise AreaError(f"{name}: no area rule for {model}")


def value_of(text, scope, name):
    """A number, or a {expression} over the enclosing subcircuit's parameters."""
    expression = text[1:-1] if text.startswith("{") else text
    try:
        return float(eval(expression, {"__builtins__": {}}, dict(scope)))
    except Exception as error:
        raise AreaError(f"{name}: can't read {text!r} ({error})") from None


def read_cells(paths):
    """Subcircuits of the files: name -> (parameter defaults, list of (target, raw values, line name))."""
    cells = {}
    for path in paths:
        current = None
        for line in Path(path).read_text().splitlines():
            text = line.split("$")[0].strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+"):
                raise AreaError(f"{path}: continuation lines are not read")
            words = text.split()
            if words[0].lower() == ".subckt":
                defaults = {key: value_of(value, {}, words[1]) for key, value in PARAMETER.findall(text)}
                current = cells.setdefault(words[1], (defaults, []))[1]
                continue
            if words[0].lower() == ".ends":
                current = None
                continue
            if current is None or not words[0].lower().startswith("x"):
                continue
            raw = dict(PARAMETER.findall(text))
            target = [word for word in words[1:] if "=" not in word][-1]
            current.append((target, raw, words[0]))
    return cells


def area(cells, name, scope=None, stack=()):
    if name in stack:
        raise AreaError(f"{name} instantiates itself")
    defaults, lines = cells[name]
    scope = {**defaults, **(scope or {})}
    total = 0.0
    for target, raw, line in lines:
        values = {key: value_of(text, scope, f"{name}/{line}") for key, text in raw.items()}
        multiplier = values.pop("m", 1.0)
        if target in cells:
            total += multiplier * area(cells, target, values, stack + (name,))
        elif target.startswith("sky130_fd_pr__"):
            total += multiplier * device_area(target, values, f"{name}/{line}")
        else:
            raise AreaError(f"{name}/{line}: unknown subcircuit {target}")
    return total


def main(folder):
    paths = sorted(Path(folder).glob("*.spice"))
    if not paths:
        raise AreaError(f"no cells in {folder}")
    cells = read_cells(paths)
    print("| Block | Device area (um2) |")
    print("|---|---|")
    for path in paths:
        print(f"| {path.stem} | {area(cells, path.stem):.0f} |")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "cells")
    except (OSError, AreaError, KeyError) as error:
        sys.exit(f"block_area: {error}")
