import numpy as np
import pytest

from lanemeasure import (agreement_pct, align, channel_h1, clock_skew, crossings, dfe_margin, duty_cycles,
                         energy_pj_per_bit, eye_centre, prbs7, read_wrdata, sample, split_decisions, worst_duty)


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


# channel_h1

# mostly a 1 after a 1, so a bit and the one before agree far more often than they differ
UNEVEN = np.array([1, 1, 1, 1, 1, 0, 1, 1, 1, 1, 0, 0, 1, 1, 1, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1])


def two_cursors(bits, h0, h1, offset=0.0):
    symbols = 2.0 * np.asarray(bits) - 1
    return h0 * symbols + h1 * np.concatenate(([0.0], symbols[:-1])) + offset


def test_channel_h1_known_post_cursor_on_an_uneven_pattern():
    values = two_cursors(UNEVEN, 0.1, 0.012, offset=0.004)
    assert channel_h1(values, UNEVEN) == pytest.approx(0.012, abs=1e-12)
    # the plain after-1 against after-0 difference carries a share of h0 on this pattern
    previous = UNEVEN[:-1] == 1
    plain = (values[1:][previous].mean() - values[1:][~previous].mean()) / 2
    assert abs(plain - 0.012) > 0.02


def test_channel_h1_sign_and_scale():
    assert channel_h1(two_cursors(UNEVEN, 0.1, -0.012), UNEVEN) == pytest.approx(-0.012, abs=1e-12)
    assert channel_h1(two_cursors(UNEVEN, 0.1, 0.024), UNEVEN) == pytest.approx(0.024, abs=1e-12)
    assert channel_h1(two_cursors(UNEVEN, 0.1, 0.0), UNEVEN) == pytest.approx(0.0, abs=1e-12)


def test_channel_h1_on_prbs7():
    bits = prbs7(254)
    assert channel_h1(two_cursors(bits, 0.3, 0.005), bits) == pytest.approx(0.005, abs=1e-12)


@pytest.mark.parametrize("values, bits", [
    ([0.1, 0.2, 0.3, 0.4], [1, 1, 0, 1, 0]),
    ([0.1, 0.2, 0.3, 0.4, 0.5], [1, 1, 1, 0, 0]),
    ([0.1, 0.2, 0.3, 0.4, 0.5], [0, 1, 1, 0, 1]),
    ([0.1, 0.2, np.nan, 0.4, 0.5, 0.6], [1, 0, 0, 1, 1, 0]),
    ([0.1, 0.2, 0.3, 0.4, 0.5, 0.6], [1, 0, 2, 1, 1, 0]),
    ([], []),
])
def test_channel_h1_missing_class_or_garbled(values, bits):
    with pytest.raises(ValueError):
        channel_h1(np.array(values, dtype=float), np.array(bits))


# clocks

STEP = 5e-12
EDGE = 40e-12


def clock(rises, falls, stop, low=0.0, high=1.8):
    """A clock of linear 40 ps edges centred on the given mid-level crossings, sampled every 5 ps to stop."""
    points = [(0.0, low)]
    for rise, fall in zip(rises, falls):
        points += [(rise - EDGE / 2, low), (rise + EDGE / 2, high), (fall - EDGE / 2, high), (fall + EDGE / 2, low)]
    corners = np.array(points)
    time = np.arange(0.0, stop, STEP)
    return time, np.interp(time, corners[:, 0], corners[:, 1])


def clock_pair(skew_rise, skew_fall, high0=500e-12, periods=6):
    # the record ends inside the last period, as a window cut from a running clock does
    start = 1e-9 + np.arange(periods) * 1e-9
    stop = start[-1] + 0.9e-9
    time, ck0 = clock(start, start + high0, stop)
    _, ck180 = clock(start + 500e-12 + skew_rise, start + 1e-9 + skew_fall, stop)
    return time, ck0, ck180


def test_crossings_both_ways():
    time, wave = clock([1.0123e-9], [1.5077e-9], 3e-9)
    assert crossings(time, wave, 0.9) == pytest.approx([1.0123e-9], abs=1e-15)
    assert crossings(time, wave, 0.9, rising=False) == pytest.approx([1.5077e-9], abs=1e-15)
    assert crossings(time, wave, 2.0).size == 0


@pytest.mark.parametrize("rise, fall", [(3e-12, -7e-12), (-7e-12, 3e-12)])
def test_clock_skew_takes_the_worse_edge(rise, fall):
    time, ck0, ck180 = clock_pair(rise, fall)
    worst, rises, falls = clock_skew(time, ck0, ck180, 0.9, 500e-12)
    assert worst == pytest.approx(7e-12, abs=1e-15)
    assert np.allclose(rises, rise, atol=1e-15) and np.allclose(falls, fall, atol=1e-15)
    assert rises.size >= 5 and falls.size >= 5


def test_clock_skew_sign_follows_the_late_phase():
    time, ck0, ck180 = clock_pair(4e-12, 4e-12)
    _, rises, _ = clock_skew(time, ck0, ck180, 0.9, 500e-12)
    assert np.allclose(rises, 4e-12, atol=1e-15)
    # the same pair read the other way round: ck0 now lags its partner
    _, rises, _ = clock_skew(time, ck180, ck0, 0.9, 500e-12)
    assert np.allclose(rises, -4e-12, atol=1e-15)


def test_clock_skew_one_worse_period():
    time, ck0, ck180 = clock_pair(2e-12, 2e-12)
    late = (time > 3.3e-9) & (time < 3.8e-9)
    shifted = np.interp(time - 6e-12, time, ck180)
    ck180 = np.where(late, shifted, ck180)
    assert clock_skew(time, ck0, ck180, 0.9, 500e-12)[0] == pytest.approx(8e-12, abs=1e-15)


def test_clock_skew_missing_or_garbled():
    time, ck0, ck180 = clock_pair(0.0, 0.0)
    with pytest.raises(ValueError):
        clock_skew(time, ck0, np.zeros_like(ck180), 0.9, 500e-12)
    with pytest.raises(ValueError):
        clock_skew(time, ck0, np.where(time > 4e-9, np.nan, ck180), 0.9, 500e-12)
    with pytest.raises(ValueError):
        clock_skew(time[:20], ck0[:20], ck180[:20], 0.9, 500e-12)
    with pytest.raises(ValueError):
        clock_skew(time, ck0, ck180, 0.9, 0.0)


def test_duty_cycles_known_high_time():
    time, ck0, _ = clock_pair(0.0, 0.0, high0=510e-12)
    assert np.allclose(duty_cycles(time, ck0, 0.9), 51.0, atol=1e-9)


@pytest.mark.parametrize("highs, worst", [((490e-12, 515e-12), 51.5), ((515e-12, 490e-12), 51.5),
                                          ((485e-12, 510e-12), 48.5), ((510e-12, 485e-12), 48.5)])
def test_worst_duty_is_farthest_from_half(highs, worst):
    start = 1e-9 + np.arange(4) * 1e-9
    falls = start + np.array([500e-12, highs[0], highs[1], 500e-12])
    time, wave = clock(start, falls, 6e-9)
    assert worst_duty(time, wave, 0.9) == pytest.approx(worst, abs=1e-9)


def test_duty_runt_pulse_is_the_worst():
    start = 1e-9 + np.arange(4) * 1e-9
    rises = np.sort(np.append(start, 2.6e-9))
    falls = np.sort(np.append(start + 500e-12, 2.7e-9))
    time, wave = clock(rises, falls, 5e-9)
    # periods of 50, 83.3, 25 and 50 %
    assert worst_duty(time, wave, 0.9) == pytest.approx(100 * 0.5 / 0.6, abs=1e-9)


def test_duty_missing_or_garbled():
    time, wave = clock([1e-9], [1.5e-9], 3e-9)
    with pytest.raises(ValueError):
        duty_cycles(time, wave, 0.9)
    time, ck0, _ = clock_pair(0.0, 0.0)
    with pytest.raises(ValueError):
        duty_cycles(time[::-1], ck0, 0.9)
    with pytest.raises(ValueError):
        worst_duty(time, np.where(time > 3e-9, np.inf, ck0), 0.9)


# split_decisions

# thresholds at -40 and +40 mV; samples 1 to 5 lie between them, 0 and 6 outside
SPLIT_VALUES = [0.090, 0.030, -0.010, 0.005, -0.035, 0.020, -0.080]
SPLIT_PLUS = [1, 0, 0, 0, 1, 1, 0]
SPLIT_MINUS = [1, 1, 1, 1, 0, 1, 0]


def test_split_decisions_known_counts():
    # 1, 2 and 3 split as their thresholds say, 4 the other way, 5 agrees and counts as neither
    assert split_decisions(SPLIT_VALUES, SPLIT_PLUS, SPLIT_MINUS, 0.040) == (3, 1, 5)


def test_split_decisions_swapped_slicers_move_right_to_wrong():
    assert split_decisions(SPLIT_VALUES, SPLIT_MINUS, SPLIT_PLUS, 0.040) == (1, 3, 5)


def test_split_decisions_outside_the_band_never_count():
    values = [0.050, -0.050, 0.041, -0.041]
    assert split_decisions(values, [0, 1, 0, 1], [1, 0, 1, 0], 0.040) == (0, 0, 0)


def test_split_decisions_follow_the_sign_of_h1():
    # a negative tap puts the plus slicer's threshold below the minus slicer's
    assert split_decisions(SPLIT_VALUES, SPLIT_PLUS, SPLIT_MINUS, -0.040) == (1, 3, 5)


def test_split_decisions_band_scales_with_h1():
    # at half the tap only samples 2 and 3 lie between -20 and +20 mV
    assert split_decisions(SPLIT_VALUES, SPLIT_PLUS, SPLIT_MINUS, 0.020) == (2, 0, 2)


@pytest.mark.parametrize("values, plus, minus, h1", [
    ([0.0, 0.01], [0, 1], [1], 0.04),
    ([0.0, 0.01], [0, 2], [1, 1], 0.04),
    ([0.0, np.nan], [0, 0], [1, 1], 0.04),
    ([0.0, 0.01], [0, 0], [1, 1], np.nan),
    ([], [], [], 0.04),
    ([0.0, 0.01], [0.5, 0], [1, 1], 0.04),
])
def test_split_decisions_missing_or_garbled(values, plus, minus, h1):
    with pytest.raises(ValueError):
        split_decisions(values, plus, minus, h1)
