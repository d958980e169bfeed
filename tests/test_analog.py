import copy
import math

import numpy as np
import pytest

from model.analog import LATENCY_WORDS, AnalogSide, Pins, recur
from model.figures import FigureError
from model.link import prbs7
from test_link import block_figures, x2_figures

WORD = 4e-9
SETTLED = 20e-6  # 20 time constants of the test figures' centre tap


def mission(**changes):
    pins = Pins(en=1, term=16, boost=0, tap=0)
    for name, value in changes.items():
        setattr(pins, name, value)
    return pins


def calibration(**changes):
    return mission(cal=1, **changes)


def settle(side, pins):
    side.words(0.0, pins, 1)
    side.words(SETTLED, pins, 1)


def stream_errors(received):
    """Fewest disagreements of received with PRBS7 at any offset."""
    period = prbs7(127)
    index = np.arange(len(received))
    return min(np.count_nonzero(period[(index + offset) % 127] != received) for offset in range(127))


def test_latency_is_twelve_nanoseconds():
    assert LATENCY_WORDS * WORD == pytest.approx(12e-9)


@pytest.mark.parametrize("seed", range(4))
def test_recur_matches_a_loop(seed):
    rng = np.random.default_rng(seed)
    if_one, if_zero = rng.integers(0, 2, (2, 500)).astype(bool)
    state, expected = 1, []
    for one, zero in zip(if_one, if_zero):
        state = one if state else zero
        expected.append(state)
    assert list(recur(if_one, if_zero, 1)) == [int(bit) for bit in expected]


def test_open_eye_gives_prbs7_in_word_order():
    side = AnalogSide(block_figures({0: 0.3, 1: 0.05}), seed=2)
    pins = mission(tap=10)
    settle(side, pins)
    data, monitor = side.words(SETTLED, pins, 200)
    assert data.shape == (200, 8) and monitor.shape == (200, 4)
    assert data.dtype == np.uint8 and monitor.dtype == np.uint8
    assert stream_errors(data.reshape(-1)) == 0
    # the monitor at its zero with +h1 is E+'s threshold, so it agrees with the even bit after a 1
    previous = np.concatenate([[0], data.reshape(-1)[:-1]]).reshape(200, 8)[:, 0::2]
    assert np.array_equal(monitor[previous == 1], data[:, 0::2][previous == 1])


def test_split_calls_give_the_same_bits():
    pins = mission()
    whole = AnalogSide(block_figures({0: 0.01}), seed=5)
    split = AnalogSide(block_figures({0: 0.01}), seed=5)
    settle(whole, pins)
    settle(split, pins)
    one_call = whole.words(SETTLED, pins, 300)[0]
    many = np.concatenate([split.words(SETTLED + k * WORD, pins, 1)[0] for k in range(300)])
    assert np.array_equal(one_call, many)


def test_dfe_selection_opens_a_closed_eye():
    # h1 above h0: the eye is shut without the tap and open (0.10 - 0.04) with it
    params = block_figures({0: 0.10, 1: 0.12, 2: 0.04})
    side = AnalogSide(params, seed=1, noise=False, jitter=False)
    settle(side, mission(tap=24))
    assert stream_errors(side.words(SETTLED, mission(tap=24), 100)[0].reshape(-1)) == 0
    assert stream_errors(side.words(SETTLED, mission(tap=0), 100)[0].reshape(-1)) > 50


def test_force_sel_pins_the_slicers():
    params = block_figures({0: 0.10, 1: 0.12, 2: 0.04})
    side = AnalogSide(params, seed=1, noise=False, jitter=False, stuck=dict(ep=1, op=1, en=0, on=0))
    settle(side, mission())
    assert np.all(side.words(SETTLED, mission(force_sel=3), 10)[0] == 1)
    assert np.all(side.words(SETTLED, mission(force_sel=2), 10)[0] == 0)


def test_higher_trim_gives_fewer_ones():
    side = AnalogSide(block_figures(), seed=1)
    settle(side, calibration())
    counts = []
    # the noise at the slicers is 7.5 mV rms and a trim code 2.5 mV
    for code in (2, 16, 30):
        trims = dict(ep=code, en=16, op=16, on=16, mon=16)
        data = side.words(SETTLED, calibration(force_sel=3, trims=trims), 64)[0]
        counts.append(int(data[:, 0::2].sum()))
    assert counts[0] == 256 and counts[2] == 0 and 0 < counts[1] < 256


def test_calibration_sees_the_receivers_own_noise():
    # 1 mV rms with cal set, against 7.5 mV of pad noise in mission: a -2.5 mV switching point
    # (trim code 15) then gives almost only ones
    side = AnalogSide(block_figures(), seed=1)
    settle(side, calibration())
    trims = dict(ep=15, en=16, op=16, on=16, mon=16)
    assert side.words(SETTLED, calibration(force_sel=3, trims=trims), 64)[0][:, 0::2].sum() >= 250


def test_calibration_noise_must_be_given():
    params = block_figures()
    del params["ctle"]["cal_noise_rms_v"]
    side = AnalogSide(params, seed=1)
    settle(side, mission())
    side.words(SETTLED, mission(), 10)
    with pytest.raises(FigureError):
        side.words(SETTLED, calibration(), 10)
    silent = AnalogSide(params, seed=1, noise=False)
    trims = dict(ep=17, en=17, op=17, on=17, mon=17)
    settle(silent, calibration(trims=trims))
    assert silent.words(SETTLED, calibration(trims=trims), 10)[0].sum() == 0


def test_slicer_offset_moves_the_trim_crossing():
    # +30 mV of offset on O+ is cancelled at code 16 - 30 / 2.5 = 4
    side = AnalogSide(block_figures(), seed=1, slicer_offset_v=dict(op=0.030))
    settle(side, calibration())
    trims = dict(ep=16, en=16, op=4, on=16, mon=16)
    ones = side.words(SETTLED, calibration(force_sel=3, trims=trims), 64)[0][:, 1::2].sum()
    assert 64 < ones < 192
    trims["op"] = 16
    assert side.words(SETTLED, calibration(force_sel=3, trims=trims), 64)[0][:, 1::2].sum() == 0


def test_trim_table_override_moves_only_its_slicer():
    # the test table is 2.5 mV a code with code 16 at 0, and O+ gets it 10 mV higher
    table = 0.0025 * (np.arange(32) - 16) + 0.010
    side = AnalogSide(block_figures(), seed=1, trim_v=dict(op=table))
    points = side.switching_points(Pins(trims=dict(ep=12, en=12, op=12, on=12, mon=12)))
    assert points["op"] == pytest.approx(0.0)
    assert points["ep"] == points["en"] == points["on"] == pytest.approx(-0.010)
    assert points["mon"] == pytest.approx(-0.010)


def test_trim_table_that_steps_back_gives_ones_again():
    table = 0.0025 * (np.arange(32) - 16)
    table[17] = -0.001
    side = AnalogSide(block_figures(), seed=1, noise=False, trim_v=dict(op=table))
    settle(side, calibration())
    ones = {}
    for code in (15, 17, 18):
        trims = dict(ep=16, en=16, op=code, on=16, mon=16)
        ones[code] = int(side.words(SETTLED, calibration(force_sel=3, trims=trims), 16)[0][:, 1::2].sum())
    assert ones == {15: 64, 17: 64, 18: 0}


@pytest.mark.parametrize("code, h1sign, tap, ones", [
    (84, 1, 0, 0),      # +50 mV
    (44, 1, 0, 256),    # -50 mV
    (64, 1, 20, 0),     # +100 mV of h1
    (64, 0, 20, 256),   # -100 mV of h1
    (84, 0, 20, 256),   # +50 - 100 mV
    (44, 1, 20, 0),     # -50 + 100 mV
])
def test_monitor_threshold_follows_code_and_h1sign(code, h1sign, tap, ones):
    side = AnalogSide(block_figures(), seed=1)
    settle(side, calibration())
    pins = calibration(mon_code=code, h1sign=h1sign, tap=tap)
    assert side.words(SETTLED, pins, 64)[1].sum() == ones


def balance_code(side, swap):
    pins = Pins(cal_en=1, cmp_swap=swap)
    decisions = []
    for term in range(32):
        pins.term = term
        decisions.append(side.compare(0.0, pins))
    return decisions


def test_comparator_flips_at_balance_and_inverts_with_swap():
    # replica 503 - 6.25 code against 400 ohm: 403 ohm at code 16, 396.75 at 17
    side = AnalogSide(block_figures(), noise=False)
    straight = balance_code(side, 0)
    assert straight == [0] * 17 + [1] * 15
    assert balance_code(side, 1) == [1 - bit for bit in straight]


def test_comparator_offset_cancels_in_the_mean_of_both_passes():
    side = AnalogSide(block_figures(), noise=False, cmp_offset_v=0.015)
    trip_straight = balance_code(side, 0).index(1)
    trip_swapped = balance_code(side, 1).index(0)
    assert trip_straight > 17 and trip_swapped < 17
    assert abs((trip_straight + trip_swapped) / 2 - 17) <= 1


def test_comparator_noise_mixes_decisions_only_near_balance():
    side = AnalogSide(block_figures(), seed=3)
    pins = Pins(cal_en=1)
    votes = {}
    for term in (15, 17, 20):
        pins.term = term
        votes[term] = sum(side.compare(0.0, pins) for _ in range(200))
    assert votes[15] == 0 and votes[20] == 200 and votes[17] > 150


@pytest.mark.parametrize("rpin, level", [(math.inf, 1), (0.0, 0)])
def test_open_and_shorted_pin(rpin, level):
    side = AnalogSide(block_figures(), seed=1, rpin_ohm=rpin)
    assert balance_code(side, 0) == [level] * 32
    assert balance_code(side, 1) == [1 - level] * 32


def test_replica_drift_moves_the_balance():
    side = AnalogSide(block_figures(), noise=False, replica_drift_per_s=0.2)
    pins = Pins(cal_en=1, term=17)
    assert side.compare(0.0, pins) == 1
    assert side.compare(0.1, pins) == 0  # 2% more replica resistance


def test_stuck_comparator_ignores_code_and_swap():
    side = AnalogSide(block_figures(), noise=False, cmp_stuck=1)
    assert balance_code(side, 0) == [1] * 32 and balance_code(side, 1) == [1] * 32
    side.cmp_stuck = 0
    assert balance_code(side, 0) == [0] * 32 and balance_code(side, 1) == [0] * 32
    side.cmp_stuck = None
    assert balance_code(side, 0) == [0] * 17 + [1] * 15


@pytest.mark.parametrize("value", [2, -1, 0.5, "1", True])
def test_stuck_comparator_takes_only_0_or_1(value):
    with pytest.raises(ValueError):
        AnalogSide(block_figures(), cmp_stuck=value)
    side = AnalogSide(block_figures())
    with pytest.raises(ValueError):
        side.cmp_stuck = value
    assert side.cmp_stuck is None


def test_slicers_give_garbage_until_the_centre_tap_settles():
    side = AnalogSide(block_figures({0: 0.3}), seed=4, vcm_tau_s=1e-6)
    pins = mission()
    side.words(0.0, pins, 1)
    early = side.words(2e-6, pins, 100)[0]
    late = side.words(10e-6, pins, 100)[0]
    assert stream_errors(early.reshape(-1)) > 200
    assert stream_errors(late.reshape(-1)) == 0


def test_zeros_pattern_and_stuck_slicer():
    side = AnalogSide(block_figures({0: 0.3}), seed=1, pattern="zeros")
    settle(side, mission())
    assert side.words(SETTLED, mission(), 20)[0].sum() == 0
    stuck = AnalogSide(block_figures({0: 0.3}), seed=1, stuck=dict(en=1))
    settle(stuck, calibration())
    assert np.all(stuck.words(SETTLED, calibration(force_sel=2), 20)[0][:, 0::2] == 1)


def test_resolve_and_hysteresis_hold_the_last_decision():
    params = block_figures({0: 0.3})
    params["slicer"].update(resolve_v=0.002, hysteresis_v=0.004)
    side = AnalogSide(params, seed=1, noise=False, jitter=False, cursors=[0.003])
    settle(side, mission())
    # 3 mV of swing lies inside 2 + 4 / 2 mV of the switching point, so every slicer keeps
    # the decision it had when the centre tap settled
    data = side.words(SETTLED, mission(), 20)[0]
    assert np.all(data[:, 0::2] == data[0, 0]) and np.all(data[:, 1::2] == data[0, 1])
    wide = AnalogSide(params, seed=1, noise=False, jitter=False, cursors=[0.005])
    settle(wide, mission())
    assert stream_errors(wide.words(SETTLED, mission(), 20)[0].reshape(-1)) == 0


def test_choose_codes_of_the_side():
    fronts = {code: block_figures({0: 0.2, 1: 0.15, 2: 0.1})["front"]["boost"][str(code)] for code in range(8)}
    params = block_figures()
    params["front"]["boost"] = fronts
    params["front"]["boost"]["3"] = block_figures({0: 0.3, 1: 0.04})["front"]["boost"]["0"]
    assert AnalogSide(params).choose_codes() == dict(boost=3, tap=8)


@pytest.mark.parametrize("overrides", [
    dict(slicer_offset_v=dict(xp=0.01)),
    dict(stuck=dict(ep=2)),
    dict(pattern="prbs31"),
    dict(rpin_ohm=-1.0),
    dict(vcm_tau_s=0.0),
    dict(cursors=[]),
    dict(trim_v=dict(op=[0.0] * 31)),
    dict(trim_v=dict(xp=[0.0] * 32)),
    dict(trim_v=dict(op=[math.nan] + [0.0] * 31)),
    dict(trim_v=dict(op=[True] * 32)),
    dict(trim_v=dict(op="0" * 32)),
    dict(trim_v=dict(op=[[0.0]] * 32)),
])
def test_bad_overrides_raise(overrides):
    with pytest.raises(ValueError):
        AnalogSide(block_figures(), **overrides)


def test_unknown_override_raises():
    with pytest.raises(TypeError):
        AnalogSide(block_figures(), slicer_offset=0.01)


def test_garbled_figures_raise():
    params = copy.deepcopy(block_figures())
    params["slicer"]["trim_v"] = params["slicer"]["trim_v"][:31]
    with pytest.raises(FigureError):
        AnalogSide(params)


def test_bad_pins_raise():
    side = AnalogSide(block_figures())
    settle(side, mission())
    with pytest.raises(ValueError):
        side.words(SETTLED, mission(tap=32), 1)
    with pytest.raises(ValueError):
        side.words(SETTLED, mission(mon_code=128), 1)


def x2_side(**options):
    return AnalogSide(x2_figures(), seed=1, noise=False, jitter=False, cursors=[0.1], **options)


def test_monitor_follows_the_range_pin():
    # data at +-100 mV; code 94 is +75 mV at x1 and +150 mV at x2
    side = x2_side()
    settle(side, mission())
    data, monitor = side.words(SETTLED, mission(mon_code=94, tap=0), 64)
    assert monitor.sum() == data[:, 0::2].sum() > 0
    assert side.words(SETTLED, mission(mon_code=94, tap=0, mon_range=1), 64)[1].sum() == 0
    assert side.words(SETTLED, mission(mon_code=34, tap=0, mon_range=1), 64)[1].sum() == 64 * 4


def test_monitor_range_x2_fails_without_its_table():
    side = AnalogSide(block_figures(), seed=1, noise=False, jitter=False, cursors=[0.1])
    settle(side, mission())
    with pytest.raises(FigureError):
        side.words(SETTLED, mission(mon_code=94, mon_range=1), 8)


@pytest.mark.parametrize("mon_range", [2, -1, 0.5])
def test_monitor_refuses_a_wrong_range(mon_range):
    side = x2_side()
    settle(side, mission())
    with pytest.raises(ValueError):
        side.words(SETTLED, mission(mon_code=94, mon_range=mon_range), 8)
