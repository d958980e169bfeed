import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))


# a bench deck run on stand-in cells, and the figures it prints
def run_stand_in_deck(tmp_path, deck, vdd, stand_in, edit=None, timeout=120):
    import shutil
    import subprocess
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    title, body = deck.read_text().split("\n", 1)
    if edit is not None:
        body = edit(body)
    path = tmp_path / deck.name
    path.write_text(f"{title}\n.param vdd={vdd}\n{stand_in}\n{body}")
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                         timeout=timeout)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


def printed_figures(output):
    import re
    found = re.findall(r"^(\w+) = (\S+)$", output, re.M)
    return {name: float(value) for name, value in found}
