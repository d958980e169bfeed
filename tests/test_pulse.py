import numpy as np
import pytest

from model.pulse import dfe_eye, pulse_response

UI = 500e-12
GRID = np.arange(1, 2001) * 25e6


def test_flat_channel_gives_the_pulse_itself():
    time, wave = pulse_response(GRID, np.ones_like(GRID), UI, 40e-12, 0.8)
    assert wave.max() == pytest.approx(0.8, rel=0.02)
    above = time[wave > 0.4]
    assert 20e-12 <= above[0] <= 30e-12  # 50 % at half the edge, on a 10 ps grid
    assert above[-1] - above[0] == pytest.approx(UI, abs=25e-12)
    cursor, eye, h0, h1 = dfe_eye(time, wave, UI, pre=0)
    assert h0 == pytest.approx(0.8, rel=0.02)
    assert abs(h1) < 0.02
    assert eye == pytest.approx(0.8, rel=0.05)


def test_first_order_channel_h1_ratio():
    tau = 300e-12
    response = 1 / (1 + 2j * np.pi * GRID * tau)
    time, wave = pulse_response(GRID, response, UI, 1e-12, 1.0)
    peak = np.interp(UI, time, wave)
    after = np.interp(2 * UI, time, wave)
    # exact: peak 1 - exp(-T/tau) at the pulse's end, one UI later peak * exp(-T/tau)
    assert peak == pytest.approx(1 - np.exp(-UI / tau), rel=0.03)
    assert after / peak == pytest.approx(np.exp(-UI / tau), rel=0.05)


def test_dfe_eye_takes_h1_out_and_counts_the_rest():
    time = np.arange(0, 20e-9, 1e-12)
    cursors = {0: 0.30, 1: 0.12, 2: 0.04, -1: -0.02}
    wave = np.zeros_like(time)
    for k, value in cursors.items():
        wave += value * np.maximum(0, 1 - 2 * np.abs(time - (5e-9 + k * UI)) / UI)
    cursor, eye, h0, h1 = dfe_eye(time, wave, UI)
    assert cursor == pytest.approx(5e-9, abs=10e-12)
    assert h0 == pytest.approx(0.30, abs=1e-3)
    assert h1 == pytest.approx(0.12, abs=1e-3)
    assert eye == pytest.approx(0.30 - 0.04 - 0.02, abs=2e-3)


@pytest.mark.parametrize("frequency", [np.arange(0, 100) * 25e6, np.arange(1, 10) * 25e6,
                                       np.concatenate([np.arange(1, 50), np.arange(60, 100)]) * 25e6])
def test_bad_grid_fails(frequency):
    with pytest.raises(ValueError):
        pulse_response(frequency, np.ones(len(frequency)), UI, 1e-12, 1.0)


def test_non_finite_response_fails():
    response = np.ones_like(GRID, dtype=complex)
    response[5] = np.nan
    with pytest.raises(ValueError):
        pulse_response(GRID, response, UI, 1e-12, 1.0)


def test_short_record_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        dfe_eye(time, np.sin(time * 1e9), UI, post=12)
