import re
import subprocess

import pytest

from conftest import ROOT

DECK = ROOT / "benches" / "term_legs.sp"


def stand_in(g_fixed, g_lsb, g_fixed_n=None):
    """rx_term with ideal legs, G = g_fixed + code * g_lsb, the code read from its pins."""
    g_fixed_n = g_fixed if g_fixed_n is None else g_fixed_n
    code = "(v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4))/v(vdd)"
    return f"""
.subckt rx_term inp inn vcm c0 c1 c2 c3 c4 vdd vss
bp inp vcm i = v(inp,vcm)*({g_fixed} + {g_lsb}*{code})
bn inn vcm i = v(inn,vcm)*({g_fixed_n} + {g_lsb}*{code})
.ends rx_term
"""


def run(tmp_path, subckt):
    lines = DECK.read_text().splitlines()
    deck = [lines[0], ".param vdd=1.8"] + lines[1:] + [subckt, ".end"]
    path = tmp_path / "term_legs.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.e]+)\s*$", result.stdout, re.M))
    return result, {name: float(value) for name, value in figures.items()}


def test_balance_code_and_steps_by_hand(tmp_path):
    # each leg 1/(0.015 + code * 0.0002): rdiff = 2/G, 100.0 ohm at code 25 exactly
    result, figures = run(tmp_path, stand_in(0.015, 0.0002))
    assert result.returncode == 0
    assert figures["balance_code"] == 25
    assert figures["rdiff_balance_ohm"] == pytest.approx(100.0, abs=1e-3)
    assert figures["rdiff_code0_ohm"] == pytest.approx(2 / 0.015, rel=1e-4)
    assert figures["rdiff_code31_ohm"] == pytest.approx(2 / 0.0212, rel=1e-4)
    # the largest step is the first, 0.2 / 15; the smallest the last, 0.2 / 21
    assert figures["step_max_pct"] == pytest.approx(100 * 0.2 / 15, rel=1e-3)
    assert figures["step_min_pct"] == pytest.approx(100 * 0.2 / 21, rel=1e-3)
    assert figures["rdiff_ohm_code10"] == pytest.approx(2 / 0.017, rel=1e-4)


@pytest.mark.parametrize("g_fixed, expected", [(0.01592, 20), (0.01588, 21)])
def test_nearest_code_is_taken_from_either_side(tmp_path, g_fixed, expected):
    # the two codes around 100 ohm miss it by unequal amounts, once on each side
    result, figures = run(tmp_path, stand_in(g_fixed, 0.0002))
    assert result.returncode == 0
    assert figures["balance_code"] == expected
    assert abs(figures["rdiff_balance_ohm"] - 100) < 0.6


@pytest.mark.parametrize("g_fixed_n, sign", [(0.01515, 1), (0.01485, -1)])
def test_leg_mismatch_has_its_sign(tmp_path, g_fixed_n, sign):
    # at code 25 the p leg is 20 mS and the n leg 20.15 or 19.85 mS: (Gn - Gp) / Gn = +-0.75 %
    result, figures = run(tmp_path, stand_in(0.015, 0.0002, g_fixed_n=g_fixed_n))
    assert result.returncode == 0
    assert figures["leg_mismatch_pct"] == pytest.approx(sign * 0.15 / (20 + sign * 0.15) * 100, rel=0.02)


def test_missing_block_fails(tmp_path):
    result, figures = run(tmp_path, "")
    assert result.returncode != 0 or "rdiff_balance_ohm" not in figures
