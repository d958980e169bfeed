import numpy as np
import pytest

from lanemeasure import (agreement_pct, align, dfe_margin, energy_pj_per_bit, eye_centre, prbs7, read_wrdata,
                         sample)


# prbs7

def test_prbs7_period_and_weight():
    bits = prbs7(127 * 3)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert all(not np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))
    assert int(bits[:127].sum()) == 64


def test_prbs7_first_word():
    # seven ones, then b[n] = b[n-6] ^ b[n-7] worked by hand
    assert prbs7(16).tolist() == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0]
    assert prbs7(9, seed=0x01).tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0]


@pytest.mark.parametrize("seed", [0, 0x80, -1])
def test_prbs7_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


# align

def shifted(pattern, offset, count):
    return pattern[(offset + np.arange(count)) % pattern.size].copy()


def test_align_known_offset():
    pattern = prbs7(127)
    # two distinct shifts of an m-sequence differ in exactly 64 of 127 bits
    assert align(shifted(pattern, 37, 127), pattern) == (37, 0, 127, 64)
    assert align(shifted(pattern, 126, 300), pattern)[:3] == (126, 0, 300)


def test_align_takes_the_prbs7_period():
    received = shifted(prbs7(127), 5, 150)
    assert align(received, 127)[:3] == (5, 0, 150)
    with pytest.raises(ValueError):
        align(received, 63)


def test_align_counts_planted_errors():
    pattern = prbs7(127)
    received = shifted(pattern, 90, 200)
    planted = [0, 3, 64, 150, 199]
    received[planted] ^= 1
    offset, errors, compared, runner_up = align(received, pattern)
    assert (offset, errors, compared) == (90, 5, 200)
    assert runner_up > 80


def test_align_random_bits_are_ambiguous():
    received = np.random.default_rng(7).integers(0, 2, 127)
    _, errors, _, runner_up = align(received, prbs7(127))
    assert errors > 35
    assert runner_up - errors < 10


@pytest.mark.parametrize("received", [[], [0, 1, 2, 1], [0.0, 1.0, np.nan], [0.4, 0.9, 0.1]])
def test_align_refuses_garbage(received):
    with pytest.raises(ValueError):
        align(np.array(received), prbs7(127))


# dfe_margin

def test_dfe_margin_upper_wider():
    # thresholds +h1, +h1, -h1, -h1, +h1 for bits 1..5; the first value is never judged
    bits = [1, 1, 0, 0, 1, 0]
    values = [9.0, 0.25, -0.10, -0.30, 0.20, -0.20]
    margin, upper, lower = dfe_margin(values, bits, 0.05)
    assert upper == pytest.approx(0.20, abs=1e-12)
    assert lower == pytest.approx(0.15, abs=1e-12)
    assert margin == pytest.approx(0.15, abs=1e-12)


def test_dfe_margin_lower_wider():
    bits = [0, 0, 1, 1, 0, 1]
    values = [-9.0, -0.25, 0.10, 0.30, -0.20, 0.20]
    margin, upper, lower = dfe_margin(values, bits, 0.05)
    assert upper == pytest.approx(0.15, abs=1e-12)
    assert lower == pytest.approx(0.20, abs=1e-12)
    assert margin == pytest.approx(0.15, abs=1e-12)


def test_dfe_margin_open_error_is_negative():
    margin, upper, lower = dfe_margin([0.0, -0.02, 0.10], [0, 1, 0], 0.05)
    assert upper == pytest.approx(0.03, abs=1e-12)
    assert lower == pytest.approx(-0.05, abs=1e-12)
    assert margin == pytest.approx(-0.05, abs=1e-12)


@pytest.mark.parametrize("values, bits", [([0.1, 0.2], [1, 0, 1]), ([0.1, 0.2, 0.3], [1, 1, 1]),
                                          ([0.1, np.nan, -0.1], [1, 1, 0])])
def test_dfe_margin_bad_input(values, bits):
    with pytest.raises(ValueError):
        dfe_margin(values, bits, 0.05)


# sample

def test_sample_interpolates():
    assert sample([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], [0.0, 0.5, 1.5, 2.0]).tolist() == [
        0.0, 5.0, 20.0, 30.0]


@pytest.mark.parametrize("time, wave, instants", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [-0.1]),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [2.1]),
    ([0.0, 1.0, 2.0], [0.0, 1.0], [0.5]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], [0.5]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0], [0.5]),
    ([], [], [0.0]),
])
def test_sample_bad_input(time, wave, instants):
    with pytest.raises(ValueError):
        sample(time, wave, instants)


# read_wrdata

WRDATA = (" time            v(outp)         v(outn)        \n"
          " 0.00000000e+00  1.00000000e-01 -1.00000000e-01 \n"
          " 1.00000000e-12  2.50000000e-01 -2.50000000e-01 \n")


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(WRDATA)
    data = read_wrdata(path, ["time", "v(outn)"])
    assert sorted(data) == ["time", "v(outn)"]
    assert data["time"].tolist() == [0.0, 1e-12]
    assert data["v(outn)"].tolist() == [-0.1, -0.25]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "none.txt", ["time"])


def test_read_wrdata_missing_column(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(WRDATA)
    with pytest.raises(KeyError):
        read_wrdata(path, ["time", "v(outq)"])


@pytest.mark.parametrize("text", [
    "",
    " time v(outp)\n",
    WRDATA + " 2.0e-12  3.0e-01\n",
    WRDATA + " 2.0e-12  3.0e-01 -3.0e-0l\n",
    WRDATA + " 2.0e-12  nan -3.0e-01\n",
])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path, ["time", "v(outp)"])


# energy

def test_energy_known_figure():
    assert energy_pj_per_bit(14.5e-3, 2e9) == pytest.approx(7.25, rel=1e-12)


@pytest.mark.parametrize("power, rate", [(-1e-3, 2e9), (1e-3, 0.0), (float("nan"), 2e9)])
def test_energy_bad_input(power, rate):
    with pytest.raises(ValueError):
        energy_pj_per_bit(power, rate)


# eye_centre

def test_eye_centre_finds_known_phase():
    # each bit peaks at 0.25 UI with main cursor 0.2 and first post-cursor 0.05, straight lines
    # between peaks. The pattern 0011 plus a closing 0 holds every bit pair equally often,
    # so the fitted h1 is exactly the post-cursor.
    ui, t0 = 500e-12, 1e-9
    bits = np.append(np.tile([0, 0, 1, 1], 8), 0)
    symbols = 2.0 * bits - 1
    peaks = 0.2 * symbols + 0.05 * np.concatenate(([-1.0], symbols[:-1]))
    time = np.concatenate(([t0], t0 + (np.arange(bits.size) + 0.25) * ui, [t0 + bits.size * ui]))
    wave = np.concatenate(([peaks[0]], peaks, [peaks[-1]]))
    phase, margin, h1 = eye_centre(time, wave, bits, t0, ui, 20)
    assert phase == pytest.approx(0.25 * ui, rel=1e-9)
    assert margin == pytest.approx(0.2, abs=1e-9)
    assert h1 == pytest.approx(0.05, abs=1e-9)


def test_eye_centre_outside_record():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(ValueError):
        eye_centre(time, np.sin(time * 1e9), prbs7(40), 0.0, 500e-12, 8)


def test_agreement_is_a_share_of_the_transistors_margin():
    assert agreement_pct(0.24, 0.30) == pytest.approx(20.0)
    assert agreement_pct(0.36, 0.30) == pytest.approx(20.0)
    # the reference is the transistors' margin, not the model's
    assert agreement_pct(0.30, 0.24) == pytest.approx(25.0)


def test_agreement_refuses_a_closed_or_garbled_eye():
    with pytest.raises(ValueError):
        agreement_pct(0.1, -0.05)
    with pytest.raises(ValueError):
        agreement_pct(float("nan"), 0.3)
