import numpy as np
import pytest

from conftest import ROOT, printed_figures, run_stand_in_deck

DECK = ROOT / "benches" / "ctle_ac.sp"

# A stand-in for the cell: a transconductor into a tank whose capacitance steps with the
# boost code, so every code peaks at its own frequency. Each step is a capacitor's current
# copied into the tank while its boost bit is high.
GM = 0.01
PARALLEL = 1e3
SERIES = 20.0
INDUCTANCE = 10e-9
BASE = 2.0e-12
STEP = 0.3e-12
INPUT = 50e-15

STAND_IN = f"""
.subckt ctle inp inn vcm cal outp outn boost0 boost1 boost2 ib en cmref vdd vss
rinp inp vcm 1meg
rinn inn vcm 1meg
cinp inp vss {INPUT}
cinn inn vss {INPUT}
gtank vss tank inp inn {GM}
rparallel tank vss {PARALLEL}
rseries tank mid {SERIES}
linductor mid vss {INDUCTANCE}
cbase tank vss {BASE}
ecopy0 copy0 vss tank vss 1
c0 copy0 sense0 {1 * STEP}
vsense0 sense0 vss 0
bstep0 tank vss i = v(boost0) > 0.9 ? i(vsense0) : 0
ecopy1 copy1 vss tank vss 1
c1 copy1 sense1 {2 * STEP}
vsense1 sense1 vss 0
bstep1 tank vss i = v(boost1) > 0.9 ? i(vsense1) : 0
ecopy2 copy2 vss tank vss 1
c2 copy2 sense2 {4 * STEP}
vsense2 sense2 vss 0
bstep2 tank vss i = v(boost2) > 0.9 ? i(vsense2) : 0
vcenter center vss 1.2
eoutp outp center tank vss 0.5
eoutn outn center tank vss -0.5
rsupply vdd vss 1.8k
rib ib vss 10k
rcmref vdd cmref 10k
.ends ctle

.subckt slicer inp inn thp thn clk trim0 trim1 trim2 trim3 trim4 ib q qb vdd vss
rib ib vss 10k
rq q vss 1meg
rqb qb vss 1meg
.ends slicer
"""


def expected_gain_db(frequency, code):
    omega = 2j * np.pi * frequency
    admittance = omega * (BASE + code * STEP) + 1 / PARALLEL + 1 / (SERIES + omega * INDUCTANCE)
    return 20 * np.log10(np.abs(GM / admittance))


def run_deck(tmp_path, vdd, edit=None):
    return run_stand_in_deck(tmp_path, DECK, vdd, STAND_IN, edit)


figures = printed_figures


def grid():
    return 10 ** (6 + np.arange(431) / 100)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("tt"), 1.8)


def test_peak_of_every_code(typical):
    values = figures(typical)
    frequency = grid()
    for code in range(8):
        expected = frequency[np.argmax(expected_gain_db(frequency, code))] / 1e9
        assert values[f"peak_ghz_boost{code}"] == pytest.approx(expected, rel=0.024)
    assert values["peak_ghz_boost0"] > 1.3 * values["peak_ghz_boost7"]


def test_dc_and_1ghz_gain_of_every_code(typical):
    values = figures(typical)
    for code in range(8):
        dc, one_ghz = expected_gain_db(np.array([1e6, 1e9]), code)
        assert values[f"dc_gain_db_boost{code}"] == pytest.approx(dc, abs=0.05)
        assert values[f"gain_1ghz_db_boost{code}"] == pytest.approx(one_ghz, abs=0.05)


@pytest.mark.parametrize("vdd, code", [(1.8, 2), (1.71, 2), (1.89, 3)])
def test_chosen_code_follows_the_supply(tmp_path, vdd, code):
    output = run_deck(tmp_path, vdd)
    values = figures(output)
    assert output.count("peak_ghz_chosen =") == 1
    assert values["peak_ghz_chosen"] == values[f"peak_ghz_boost{code}"]


def test_other_codes_at_each_corner(tmp_path):
    swap = lambda body: body.replace(".param chosen_tt=2 chosen_ss=2 chosen_ff=3",  # noqa: E731
                                     ".param chosen_tt=6 chosen_ss=0 chosen_ff=7")
    for vdd, code in [(1.8, 6), (1.71, 0), (1.89, 7)]:
        values = figures(run_deck(tmp_path, vdd, swap))
        assert values["peak_ghz_chosen"] == values[f"peak_ghz_boost{code}"]


def test_chosen_code_out_of_range_prints_nothing(tmp_path):
    garble = lambda body: body.replace("chosen_ss=2", "chosen_ss=9")  # noqa: E731
    output = run_deck(tmp_path, 1.71, garble)
    assert "peak_ghz_chosen" not in output
    assert "peak_ghz_boost7" in output


def test_deck_keeps_the_model_choice_line():
    assert ".param chosen_tt=2 chosen_ss=2 chosen_ff=3" in DECK.read_text()
