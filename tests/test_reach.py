import json

import numpy as np
import pytest

import reach
from model import link
from model.channel import ChannelParameters, s21

CASES = reach.ROOT / "tests" / "cases"


def case(corner="tt"):
    return reach.load(CASES / f"blocks_{corner}.json", corner)


def fake_margin(ber, dfe=0.06, tap0=0.03):
    return dict(boost=3, tap=8, ber_margin_v=ber, dfe_margin_v=dfe, tap0_margin_v=tap0)


# the front moved to another length

def test_same_length_keeps_the_front():
    params = case()
    moved = reach.through_length(params, 1.0)
    for code in map(str, range(8)):
        assert moved["front"]["boost"][code]["re"] == pytest.approx(params["front"]["boost"][code]["re"], rel=1e-12)
        assert moved["front"]["boost"][code]["im"] == pytest.approx(params["front"]["boost"][code]["im"], rel=1e-12)
    assert moved["channel"]["length_m"] == 1.0


def test_same_length_gives_the_one_metre_margins():
    params = case()
    direct = dict(params, noise=dict(reach.NOISE))
    codes = link.choose_codes(direct)
    expected = link.ber_margin(direct, codes, seed=reach.SEED)["margin_v"]
    found = reach.margins(reach.through_length(params, 1.0))
    assert (found["boost"], found["tap"]) == (codes["boost"], codes["tap"])
    assert found["ber_margin_v"] == pytest.approx(expected, abs=1e-6)


def test_noise_is_the_rule_not_the_file():
    params = case()
    params["noise"] = {"input_rms_v": 0.02, "jitter_rms_s": 50e-12}
    assert reach.through_length(params, 1.5)["noise"] == {"input_rms_v": 0.002, "jitter_rms_s": 10e-12}


def test_one_metre_more_costs_about_a_metre_of_line_loss():
    # 14 dB at 1 GHz over the specification's metre, connectors and pads included
    ratio = reach.channel_ratio(np.array([1e9]), 2.0, 1.0)[0]
    assert 11 < -20 * np.log10(abs(ratio)) < 15
    reverse = reach.channel_ratio(np.array([1e9]), 1.0, 2.0)[0]
    assert reverse == pytest.approx(1 / ratio, rel=1e-9)


def test_ratio_is_taken_into_the_pads():
    frequency = np.array([1e9])
    ratio = reach.channel_ratio(frequency, 2.0, 1.0)[0]
    bare = (s21(ChannelParameters(length=2.0), frequency) / s21(ChannelParameters(length=1.0), frequency))[0]
    assert ratio != pytest.approx(bare, rel=1e-6)


def test_front_is_moved_from_its_own_length():
    params = case()
    params["channel"] = {"name": "long", "length_m": 2.0}
    moved = reach.through_length(params, 1.0)
    ratio = reach.channel_ratio(np.array(params["front"]["frequency_hz"]), 1.0, 2.0)
    front = np.array(params["front"]["boost"]["4"]["re"]) + 1j * np.array(params["front"]["boost"]["4"]["im"])
    assert np.array(moved["front"]["boost"]["4"]["re"]) == pytest.approx((front * ratio).real, rel=1e-9)


def test_longer_line_leaves_less_margin():
    params = case("ss")
    short = reach.margins(reach.through_length(params, 1.0))
    long = reach.margins(reach.through_length(params, 1.8))
    assert long["ber_margin_v"] < short["ber_margin_v"]
    assert long["dfe_margin_v"] < short["dfe_margin_v"]


# the worst corner and the search

def test_worst_corner_in_both_orders():
    results = {"tt": fake_margin(0.030), "ff": fake_margin(0.012)}
    assert reach.worst_corner(results) == "ff"
    assert reach.worst_corner(dict(reversed(list(results.items())))) == "ff"
    results = {"ss": fake_margin(0.011), "ff": fake_margin(0.020)}
    assert reach.worst_corner(results) == "ss"
    assert reach.worst_corner(dict(reversed(list(results.items())))) == "ss"


def test_worst_corner_of_nothing_fails():
    with pytest.raises(reach.ReachError):
        reach.worst_corner({})


def linear_margins(slopes):
    # margin falls by each corner's slope a metre from 60 mV at 1 m
    return lambda corner, length: fake_margin(0.060 - slopes[corner] * (length - 1.0))


def test_search_takes_the_last_length_that_passes():
    evaluate = linear_margins({"tt": 0.02, "ss": 0.03, "ff": 0.04})
    rows, chosen, worst = reach.search(evaluate, lengths=reach.grid())
    # ff reaches 15 mV at 2.125 m
    assert chosen == 2.1
    assert worst == "ff"
    assert rows[-1]["length_m"] == 2.2
    # all three tie at 1 m, and a tie goes to the corner named first
    assert [row["corner"] for row in rows if row["worst"]] == ["tt"] + ["ff"] * 12


def test_search_follows_the_worst_corner_whichever_it_is():
    rows, chosen, worst = reach.search(linear_margins({"tt": 0.02, "ss": 0.05, "ff": 0.04}))
    assert (chosen, worst) == (1.9, "ss")


def test_search_stops_at_the_first_short_length():
    margins = {1.0: 0.03, 1.1: 0.02, 1.2: 0.01, 1.3: 0.05}
    rows, chosen, _ = reach.search(lambda corner, length: fake_margin(margins[length]), corners=("tt",),
                                   lengths=sorted(margins))
    assert chosen == 1.1
    assert len(rows) == 3


def test_search_short_at_the_first_length_fails():
    with pytest.raises(reach.ReachError, match="shortest"):
        reach.search(lambda corner, length: fake_margin(0.01), lengths=[1.0, 1.1])


def test_search_that_never_falls_short_fails():
    with pytest.raises(reach.ReachError, match="grid ends"):
        reach.search(lambda corner, length: fake_margin(0.05), lengths=[1.0, 1.1])


def test_search_refuses_a_non_finite_margin():
    with pytest.raises(reach.ReachError, match="non-finite"):
        reach.search(lambda corner, length: fake_margin(float("nan")), lengths=[1.0, 1.1])


@pytest.mark.parametrize("lengths", [[], [1.0, 1.0], [1.2, 1.1]])
def test_search_refuses_a_bad_grid(lengths):
    with pytest.raises(reach.ReachError):
        reach.search(lambda corner, length: fake_margin(0.05), lengths=lengths)


def test_grid_is_bounded_and_exact():
    lengths = reach.grid()
    assert len(lengths) == reach.MAX_LENGTHS
    assert lengths[:3] == [1.0, 1.1, 1.2]
    assert lengths[7] == 1.7


# block files

def test_missing_block_file_fails(tmp_path):
    with pytest.raises(reach.ReachError):
        reach.load(tmp_path / "blocks_tt.json", "tt")


def test_garbled_block_file_fails(tmp_path):
    path = tmp_path / "blocks_tt.json"
    path.write_text((CASES / "blocks_tt.json").read_text()[:5000])
    with pytest.raises(reach.ReachError):
        reach.load(path, "tt")


def test_block_file_without_its_front_fails(tmp_path):
    params = json.loads((CASES / "blocks_tt.json").read_text())
    del params["front"]["boost"]["5"]
    path = tmp_path / "blocks_tt.json"
    path.write_text(json.dumps(params))
    with pytest.raises(reach.ReachError, match="front"):
        reach.load(path, "tt")


def test_block_file_of_another_corner_fails():
    with pytest.raises(reach.ReachError, match="corner"):
        reach.load(CASES / "blocks_ff.json", "ss")


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert reach.main(["--cases", str(tmp_path / "blocks_{corner}.json")]) == 1
    assert "cannot read" in capsys.readouterr().err


# the length on the measured long-reach front

def estimated_long(params):
    moved = reach.through_length(params, reach.CHANNEL_LENGTHS_M["long"])
    moved["channel"] = {"name": "long", "length_m": reach.CHANNEL_LENGTHS_M["long"]}
    return moved


def test_confirm_on_the_estimate_itself_agrees():
    params = case()
    rows, worst = reach.confirm({"tt": params}, {"tt": estimated_long(params)}, corners=("tt",))
    assert worst == "tt"
    assert rows[0]["real"]["ber_margin_v"] == pytest.approx(rows[0]["estimate"]["ber_margin_v"], abs=1e-9)


@pytest.mark.parametrize("levels, expected", [({"tt": 0.030, "ff": 0.020}, "ff"),
                                               ({"tt": 0.020, "ff": 0.030}, "tt")])
def test_confirm_picks_the_worst_measured_corner_in_both_orders(monkeypatch, levels, expected):
    params = {corner: case(corner) for corner in ("tt", "ff")}
    measured = {corner: estimated_long(figures) for corner, figures in params.items()}

    monkeypatch.setattr(reach, "margins", lambda figures: fake_margin(levels[figures["corner"]]))
    for corners in (("tt", "ff"), ("ff", "tt")):
        assert reach.confirm(params, measured, corners=corners)[1] == expected


@pytest.mark.parametrize("channel", [None, {"name": "spec", "length_m": 1.0},
                                     {"name": "long", "length_m": 1.7}])
def test_confirm_refuses_a_front_of_another_channel(channel):
    params = case()
    measured = estimated_long(params)
    if channel is None:
        del measured["channel"]
    else:
        measured["channel"] = channel
    with pytest.raises(reach.ReachError, match="long-reach"):
        reach.confirm({"tt": params}, {"tt": measured}, corners=("tt",))
