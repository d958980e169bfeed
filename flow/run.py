#!/usr/bin/env python3
"""rx_ctrl through the stock ORFS flow, then its violations, slack at each corner and area."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "rx_ctrl" / "base"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def run_flow(*targets):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               "NUM_CORES=4", *targets]
    print(" ".join(command), flush=True)
    if subprocess.run(command).returncode != 0:
        raise FlowError(f"make {' '.join(targets)} failed")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


# slack report of flow/final_slack.tcl, one section for each corner and delay
def worst_slacks(text):
    sections = {}
    current = None
    path_corner = path_type = None
    for line in text.splitlines():
        header = re.match(r"== corner (\S+) (max|min)\s*$", line)
        if header:
            current = header.groups()
            if current in sections:
                raise FlowError(f"corner {current} reported twice")
            sections[current] = []
            continue
        if line.startswith("Corner:"):
            path_corner = line.split()[1]
            continue
        if line.startswith("Path Type:"):
            path_type = line.split()[2]
            continue
        if "slack" not in line:
            continue
        found = re.match(r"\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", line)
        if not found:
            raise FlowError(f"unparsed slack line: {line.strip()}")
        if current is None or path_corner not in (None, current[0]) or path_type != current[1]:
            raise FlowError(f"{path_type} slack of corner {path_corner} outside its section {current}")
        value = float(found.group(1))
        if (value < 0) != (found.group(2) == "VIOLATED"):
            raise FlowError(f"slack sign disagrees with its verdict: {line.strip()}")
        sections[current].append(value)
        path_corner = path_type = None
    worst = {}
    for corner in CORNERS:
        for delay, check in (("max", "setup"), ("min", "hold")):
            values = sections.get((corner, delay))
            if not values:
                raise FlowError(f"no {check} path at corner {corner}")
            worst[f"{check}_slack_{corner}_ns"] = min(values)
    return worst


# derates as the flow wrote its final SDC
def derate_pct(sdc):
    factors = {}
    for line in sdc.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        kinds = [word[1:] for word in words if word in ("-cell_delay", "-net_delay", "-cell_check")]
        edges = [word[1:] for word in words if word in ("-early", "-late")]
        paths = [word[1:] for word in words if word in ("-clock", "-data")]
        if len(edges) != 1:
            raise FlowError(f"unparsed derate: {line}")
        try:
            value = float(words[-1])
        except ValueError:
            raise FlowError(f"unparsed derate: {line}") from None
        for kind in kinds or ["cell_delay", "net_delay"]:
            for path in paths or ["clock", "data"]:
                factors[(kind, edges[0], path)] = value
    margins = []
    for kind in ("cell_delay", "net_delay"):
        for path in ("clock", "data"):
            early, late = factors.get((kind, "early", path)), factors.get((kind, "late", path))
            if early is None or late is None:
                raise FlowError(f"no early and late derate on {kind} of {path} paths")
            margins += [1 - early, late - 1]
    return round(100 * min(margins), 3)


def metric(metrics, name):
    if name not in metrics:
        raise FlowError(f"metric {name} missing")
    value = metrics[name]
    if not isinstance(value, (int, float)):
        raise FlowError(f"metric {name} is not a number: {value!r}")
    return value


def drc_count(text):
    found = re.fullmatch(r"\s*(\d+)\s*", text)
    if not found:
        raise FlowError(f"unparsed DRC count: {text.strip()[:80]}")
    return int(found.group(1))


def figures():
    logs = WORK / "logs" / STAGE
    reports = WORK / "reports" / STAGE
    results = WORK / "results" / STAGE

    route = json.loads(read(logs / "5_2_route.json"))
    final = json.loads(read(logs / "6_report.json"))
    route_drc = metric(route, "detailedroute__route__drc_errors")
    antenna = metric(route, "detailedroute__antenna__violating__nets")
    layout_drc = drc_count(read(reports / "6_drc_count.rpt"))

    values = {"violations": route_drc + antenna + layout_drc,
              "route_drc": route_drc, "antenna_nets": antenna, "klayout_drc": layout_drc}
    values.update(worst_slacks(read(reports / "6_corner_slack.rpt")))
    values["derate_pct"] = derate_pct(read(results / "6_final.sdc"))
    values["core_area_um2"] = metric(final, "finish__design__core__area")
    values["die_area_um2"] = metric(final, "finish__design__die__area")
    values["cells"] = metric(final, "finish__design__instance__count__stdcell")
    return values


def main():
    # A run starts from an empty folder, so that make never takes an old stage as done.
    shutil.rmtree(WORK, ignore_errors=True)
    try:
        run_flow("finish")
        run_flow("drc")
        values = figures()
    except (FlowError, json.JSONDecodeError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
