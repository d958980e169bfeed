"""Merge the parallel fingers of Magic's flat extraction into one transistor each.

Magic gives every gate of a multi-finger switch as its own device, so the extracted
legs carry 1264 transistors where the schematic has 12, and every bench that holds the
termination runs several times slower. Fingers with the same gate, body, length and
model between the same two nets are one device with nf fingers; their widths, areas and
perimeters add, each area going to the net it sits on. Resistors, capacitors and every
other line pass through unchanged.
"""
import re
import sys
from collections import OrderedDict

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S*fet\S*)\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")


class MergeError(Exception):
    pass


def parse_device(line):
    match = DEVICE.match(line)
    if not match:
        return None
    name, drain, gate, source, body, model, rest = match.groups()
    values = dict(PARAMETER.findall(rest))
    leftover = PARAMETER.sub("", rest).strip()
    if leftover:
        raise MergeError(f"unread text in {name}: {leftover!r}")
    try:
        numbers = {key: float(values[key]) for key in ("w", "l", "ad", "as", "pd", "ps")}
    except (KeyError, ValueError) as error:
        raise MergeError(f"{name}: missing or bad size ({error})") from None
    if set(values) - {"w", "l", "ad", "as", "pd", "ps", "nf"}:
        raise MergeError(f"{name}: unexpected parameter in {sorted(values)}")
    fingers = int(float(values.get("nf", 1)))
    return dict(drain=drain, gate=gate, source=source, body=body, model=model, fingers=fingers, **numbers)


def merge(lines):
    groups = OrderedDict()
    out = []
    for line in lines:
        device = parse_device(line.strip()) if line.startswith("X") else None
        if device is None or device["drain"] == device["source"]:
            out.append(("line", line.rstrip("\n")))
            continue
        key = (device["model"], device["gate"], device["body"], f"{device['l']:.6g}",
               frozenset((device["drain"], device["source"])))
        if key not in groups:
            groups[key] = dict(drain=device["drain"], source=device["source"], w=0.0, fingers=0,
                               area={}, perimeter={})
            out.append(("group", key))
        group = groups[key]
        group["w"] += device["w"]
        group["fingers"] += device["fingers"]
        for net, area, perimeter in ((device["drain"], device["ad"], device["pd"]),
                                     (device["source"], device["as"], device["ps"])):
            group["area"][net] = group["area"].get(net, 0.0) + area
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + perimeter

    text = []
    for index, (kind, item) in enumerate(out):
        if kind == "line":
            text.append(item)
            continue
        model, gate, body, length, _ = item
        group = groups[item]
        drain, source = group["drain"], group["source"]
        text.append(
            f"XM{index} {drain} {gate} {source} {body} {model} w={group['w']:.6g} l={length} "
            f"nf={group['fingers']} ad={group['area'][drain]:.6g} as={group['area'][source]:.6g} "
            f"pd={group['perimeter'][drain]:.6g} ps={group['perimeter'][source]:.6g}")
    return text


def main(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError(f"{source}: no .subckt")
    if any(line.startswith("+") for line in lines):
        raise MergeError(f"{source}: continuation lines are not read")
    text = merge(lines)
    with open(target, "w") as handle:
        handle.write("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except (OSError, MergeError) as error:
        sys.exit(f"merge_fingers: {error}")
