import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

HEAD = "* test\n.subckt leg a b g vss\n"
TAIL = ".ends leg\n"
FINGER = "sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15"


def devices(text):
    return [line for line in text if line.startswith("XM")]


def sizes(line):
    return dict(part.split("=") for part in line.split()[6:])


def test_fingers_in_both_orientations_merge_with_their_areas():
    # two fingers drain-on-a, one flipped: a holds 0.29 + 0.29 + 0.58, b holds 0.58 + 0.58 + 0.29
    lines = [
        f"X0 a g b vss {FINGER}",
        f"X1 a g b vss {FINGER}",
        f"X2 b g a vss {FINGER}",
    ]
    merged = devices(merge_fingers.merge(lines))
    assert len(merged) == 1
    parts = merged[0].split()
    assert parts[1:5] == ["a", "g", "b", "vss"]
    values = sizes(merged[0])
    assert float(values["w"]) == pytest.approx(6)
    assert int(values["nf"]) == 3
    assert float(values["ad"]) == pytest.approx(1.16)
    assert float(values["as"]) == pytest.approx(1.45)
    assert float(values["pd"]) == pytest.approx(9.16)
    assert float(values["ps"]) == pytest.approx(11.45)


@pytest.mark.parametrize("other", [
    "X1 a h b vss",   # another gate
    "X1 a g c vss",   # another net
    "X1 a g b vcm",   # another body
])
def test_fingers_that_differ_stay_apart(other):
    lines = [f"X0 a g b vss {FINGER}", f"{other} {FINGER}"]
    assert len(devices(merge_fingers.merge(lines))) == 2


def test_other_length_stays_apart():
    lines = [f"X0 a g b vss {FINGER}", f"X1 a g b vss {FINGER.replace('l=0.15', 'l=0.3')}"]
    assert len(devices(merge_fingers.merge(lines))) == 2


def test_resistors_and_capacitors_pass_through():
    lines = ["X9 a b vss sky130_fd_pr__res_high_po_1p41 l=5.365", "Cw0 a b 1.5e-15"]
    assert merge_fingers.merge(lines) == lines


def test_unread_parameter_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([f"X0 a g b vss {FINGER} m=2"])


def test_missing_size_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X0 a g b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15"])


def run(tmp_path, text):
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(source), str(target)],
                          capture_output=True, text=True), target


def test_whole_file(tmp_path):
    result, target = run(tmp_path, HEAD + f"X0 a g b vss {FINGER}\nX1 b g a vss {FINGER}\n" + TAIL)
    assert result.returncode == 0
    text = target.read_text()
    assert text.startswith("* test\n.subckt leg") and text.rstrip().endswith(".ends leg")
    assert len(devices(text.splitlines())) == 1


@pytest.mark.parametrize("text", ["", "X0 a g b vss nfet w=2\n", HEAD + "+ w=2\n" + TAIL])
def test_garbled_file_fails(tmp_path, text):
    result, _ = run(tmp_path, text)
    assert result.returncode != 0


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
