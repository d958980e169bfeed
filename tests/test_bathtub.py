import math
from statistics import NormalDist

import numpy as np
import pytest

from model import link
from test_link import UI, block_figures


def test_flat_eye_gives_the_gaussian_tail():
    # one cursor of 8 mV, no ISI, and noise raised to about 2 mV at the slicers: every position
    # has the same distance, so the rate is Q(A / sigma), about 3e-5
    params = block_figures({0: 0.008}, noise__input_rms_v=0.02)
    sigma = link.Link(params).noise_rms(0)
    result = link.bathtub(params, dict(boost=0, tap=0), seed=5, offsets_s=[0.0], periods=400)
    expected = NormalDist().cdf(-0.008 / sigma)
    assert result["error_rate"][0] == pytest.approx(expected, rel=0.5)
    # a factor of two in sigma would move it by orders of magnitude
    assert result["error_rate"][0] < NormalDist().cdf(-0.004 / sigma) / 10


def test_rate_rises_away_from_the_centre_on_both_sides():
    params = block_figures({0: 0.05})
    offsets = [-0.6 * UI, -0.3 * UI, 0.0, 0.3 * UI, 0.6 * UI]
    rates = link.bathtub(params, dict(boost=0, tap=0), seed=5, offsets_s=offsets, periods=200)["error_rate"]
    assert rates[0] >= rates[1] >= rates[2] and rates[4] >= rates[3] >= rates[2]
    assert rates[0] > 0.1 and rates[4] > 0.1 and rates[2] < 1e-12


def test_offsets_are_kept_in_their_order():
    params = block_figures({0: 0.05})
    forward = link.bathtub(params, dict(boost=0, tap=0), seed=5, offsets_s=[-0.6 * UI, 0.0], periods=50)
    backward = link.bathtub(params, dict(boost=0, tap=0), seed=5, offsets_s=[0.0, -0.6 * UI], periods=50)
    assert forward["error_rate"] == pytest.approx(backward["error_rate"][::-1])


@pytest.mark.parametrize("offsets", [[], [math.nan], [[0.0]]])
def test_bad_offsets_fail(offsets):
    with pytest.raises(ValueError):
        link.bathtub(block_figures(), dict(boost=0, tap=0), seed=5, offsets_s=offsets)


def test_bad_code_fails():
    with pytest.raises(ValueError):
        link.bathtub(block_figures(), dict(boost=9, tap=0), seed=5, offsets_s=[0.0])


def load_plot():
    import importlib.util
    from conftest import ROOT
    spec = importlib.util.spec_from_file_location("plot_bathtub", ROOT / "doc" / "plot_bathtub.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("rates, width", [
    ([1, 1e-3, 1e-13, 0, 1e-14, 1e-13, 1], 3.0),   # wider on the right of the centre
    ([1, 1e-13, 0, 0, 1e-11, 1, 1], 2.0),           # wider on the left
])
def test_opening_by_hand(rates, width):
    offsets = np.arange(len(rates)) - 3.0
    assert load_plot().opening(offsets, rates, 1e-12) == width


def test_closed_eye_has_no_opening():
    assert load_plot().opening([-1.0, 0.0, 1.0], [1, 1e-9, 1], 1e-12) == 0.0


def test_sweep_that_stays_open_fails():
    with pytest.raises(ValueError):
        load_plot().opening([-1.0, 0.0, 1.0], [1e-13, 0, 1e-14], 1e-12)
