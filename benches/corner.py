"""Corner settings from signoff, deck writing and ngspice runs, shared by the lane bench and its block runs."""
import os
import subprocess
from pathlib import Path


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def ngspice(deck_path):
    log = deck_path.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck_path)],
                            cwd=deck_path.parent, capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
           or "timestep too small" in line.lower()]
    if result.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck_path.name}: {bad[:3] or result.stderr[-400:]}")
    return text


class Corner:
    def __init__(self):
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.folder = Path(env("SIGNOFF_DIR"))
        self.name = env("SIGNOFF_CORNER")
        self.vdd = float(env("SIGNOFF_VDD"))
        self.temp = float(env("SIGNOFF_TEMP"))
        self.rpin = float(env("SIGNOFF_RPIN"))
        # the kit's models need HSPICE compatibility; ngspice reads this from the run folder
        (self.folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")

    def deck(self, name, body, includes=()):
        lines = [f"* lane bench {name} at {self.name}",
                 f".include {self.header}",
                 f".include {self.netlist}"]
        lines += [f".include {path}" for path in includes]
        lines += [body, ".end", ""]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines))
        return path

    def level(self, bit):
        return self.vdd if bit else 0.0
