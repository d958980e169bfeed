"""Icarus builds of rx_ctrl and cocotb runs on them, with every failure raised as SimulationError."""
import re
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
HARNESS = ROOT / "tb" / "harness.sv"


class SimulationError(RuntimeError):
    pass


def rtl_sources():
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise SimulationError(f"no SystemVerilog sources in {RTL}")
    return sources


def _runner():
    # the runner hands its own sys.path to the simulator's Python, so the project root must be on it
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    from cocotb_tools.runner import get_runner
    return get_runner("icarus")


def build(folder, latency):
    """Compile rtl/*.sv with the harness into folder; returns the runner for test()."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = _runner()
    try:
        runner.build(sources=[*rtl_sources(), HARNESS], hdl_toplevel="harness", build_dir=folder,
                     parameters={"LATENCY": int(latency)}, timescale=("1ps", "1ps"), always=True,
                     log_file=folder / "build.log")
    except (subprocess.CalledProcessError, SystemExit) as error:
        raise SimulationError(f"Icarus build failed ({error}); see {folder / 'build.log'}") from None
    if not (folder / "sim.vvp").is_file():
        raise SimulationError(f"Icarus left no sim.vvp in {folder}")
    return runner


def built(folder):
    """A runner for the build already in folder, for a process other than the one that built it."""
    folder = Path(folder)
    if not (folder / "sim.vvp").is_file():
        raise SimulationError(f"no Icarus build in {folder}")
    runner = _runner()
    runner.build_dir = folder
    return runner


def run(runner, folder, module, case, environment=None, seed=1):
    """Run one cocotb test in its own simulator process; returns its results file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    try:
        runner.test(test_module=module, hdl_toplevel="harness", hdl_toplevel_lang="verilog",
                    build_dir=runner.build_dir, test_dir=folder,
                    test_filter=rf"(^|\.){re.escape(case)}$", seed=seed,
                    extra_env=dict(environment or {}), results_xml=str(results), log_file=folder / "sim.log")
    except SystemExit as error:
        raise SimulationError(f"the simulator of {case} exited with {error.code}; see {folder / 'sim.log'}") \
            from None
    return results


def tally(path):
    """Outcome of every test case in a cocotb results file, as a dict of name to passed (bool).

    A missing or unreadable file, a file with no test case, a case named twice and a case whose
    outcome can't be told are errors, never an empty or passing tally.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no results file at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise SimulationError(f"results file {path} does not parse: {error}") from None
    outcomes = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise SimulationError(f"a test case in {path} has no name")
        if name in outcomes:
            raise SimulationError(f"test case {name} appears twice in {path}")
        children = {child.tag for child in case}
        if "skipped" in children:
            raise SimulationError(f"test case {name} was skipped")
        outcomes[name] = not children & {"failure", "error"}
    if not outcomes:
        raise SimulationError(f"results file {path} holds no test case")
    return outcomes
