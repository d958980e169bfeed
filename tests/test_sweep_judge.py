"""sweep_judge alone in Icarus: the crossing, its tie and a trim table that steps back."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sweep_judge.sv", ROOT / "tb" / "judge_test.sv"]
RESULT = re.compile(r"^judge: accept=(\d) chosen=(\d+) best=(\d+) all_zero=(\d) all_one=(\d)$", re.MULTILINE)
N = 64


def sweep(counts, tmp_path):
    """Run one sweep over 32 codes; returns (accept, chosen, best, all_zero, all_one)."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise AssertionError("Icarus is not installed")
    assert len(counts) == 32
    (tmp_path / "counts.hex").write_text("".join(f"{count:04x}\n" for count in counts))
    binary = tmp_path / "judge.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "judge_test", *map(str, SOURCES)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(binary), f"+total={N}"], capture_output=True, text=True, cwd=tmp_path,
                         timeout=60)
    found = RESULT.findall(run.stdout)
    assert run.returncode == 0 and len(found) == 1, run.stdout + run.stderr
    return tuple(int(value) for value in found[0])


def falling(at, high=N, low=0):
    """high below code at, low from it on."""
    return [high] * at + [low] * (32 - at)


def test_crossing_tie_takes_the_lower_code(tmp_path):
    assert sweep(falling(11), tmp_path)[:2] == (1, 10)


@pytest.mark.parametrize("lower, upper, chosen", [(N, 10, 11), (40, 0, 10), (50, 20, 11), (44, 12, 10)])
def test_crossing_takes_the_side_nearer_half(tmp_path, lower, upper, chosen):
    counts = falling(11)
    counts[10], counts[11] = lower, upper
    assert sweep(counts, tmp_path)[:2] == (1, chosen)


def test_step_back_after_the_crossing_picks_again(tmp_path):
    # codes 14 to 17 read all, none, all, none: the zero lies between 15 and 16
    counts = falling(17)
    counts[15] = 0
    assert sweep(counts, tmp_path)[:2] == (1, 15)
    counts[16] = 60
    assert sweep(counts, tmp_path)[:2] == (1, 16)
    counts[16], counts[15] = N, 2
    assert sweep(counts, tmp_path)[:2] == (1, 15)


def test_no_step_back_leaves_the_first_pick(tmp_path):
    counts = falling(15)
    counts[14] = 40
    assert sweep(counts, tmp_path)[:2] == (1, 14)


def test_step_back_at_the_last_code_is_rejected(tmp_path):
    counts = falling(30)
    counts[31] = N
    assert sweep(counts, tmp_path)[0] == 0


def test_flat_and_garbled_sweeps_are_rejected(tmp_path):
    assert sweep([0] * 32, tmp_path) == (0, 0, 0, 1, 0)
    assert sweep([N] * 32, tmp_path)[0] == 0 and sweep([N] * 32, tmp_path)[4] == 1
    # a crossing with no full count three codes below it
    counts = falling(11, high=N - 8)
    assert sweep(counts, tmp_path)[0] == 0
