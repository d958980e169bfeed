"""Bit-by-bit link model: the pulse at the CTLE output, compressed samples and DFE-conditioned margins.

A bit n is sampled at t_c + n T + phi, and its linear level is the sum over lags k of a[n - k] p(t_c + k T + phi),
with a = +-1 the symbols and p the pulse of one 0.8 V differential bit at the far end's sources. The
CTLE's large-signal limit L then gives the level at the slicer input, y = L tanh(x / L).
"""

import math
from statistics import NormalDist

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

from model import pulse
from model.channel import ChannelParameters, s21
from model.figures import FigureError, Figures

TX_EDGE = 40e-12 / 0.6      # 40 ps 20-80 %, as a linear ramp
BIT_AMPLITUDE = 0.8         # +-0.4 V a leg behind 50 ohm, differential
PAD_CAPACITANCE = 200e-15
NOISE_BAND_HZ = 1e9
PULSE_RESOLUTION = 0.5e-12
CENTRE_STEP = 1e-12
PLATEAU_SHARE = 0.005
MAX_PRECURSORS = 8
JITTER_ROOM = 8             # jitter the pulse record must cover, in sigma
PRBS7_PERIOD = 127
BER_TARGET = 1e-12
BER_PERIODS = 2000


def prbs7(count, seed=0x7F):
    """PRBS7 bits of x^7 + x^6 + 1 (b[n] = b[n-6] ^ b[n-7]), the seed's seven bits first, MSB first."""
    if not 0 < seed < 0x80:
        raise ValueError(f"PRBS7 seed must be 1 to 127, got {seed}")
    bits = [(seed >> (6 - k)) & 1 for k in range(7)]
    while len(bits) < count:
        bits.append(bits[-6] ^ bits[-7])
    return np.array(bits[:count], dtype=np.uint8)


def compress(level, limit):
    return limit * np.tanh(level / limit)


def check_bits(bits, name="bits"):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2:
        raise ValueError(f"{name} must be a 1-D array of two bits or more")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return bits.astype(np.int8)


def conditioned_margin(levels, current, previous, h1):
    """DFE-conditioned margin of sampled levels, over the last axis.

    The threshold is +h1 after a 1 and -h1 after a 0. upper is the least level - threshold over
    ones, lower the least threshold - level over zeros, and the margin is the smaller of the two.
    Returns (margin, upper, lower), each with the leading shape of levels.
    """
    levels = np.asarray(levels, dtype=float)
    current = np.asarray(current).astype(bool)
    previous = np.asarray(previous).astype(bool)
    if current.shape != levels.shape[-1:] or previous.shape != current.shape:
        raise ValueError("levels, current and previous bits differ in length")
    if current.all() or not current.any():
        raise ValueError("need both ones and zeros among the sampled bits")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(h1)):
        raise ValueError("non-finite level or h1")
    h1 = np.asarray(h1, dtype=float)[..., None]
    threshold = np.where(previous, h1, -h1)
    upper = np.where(current, levels - threshold, np.inf).min(axis=-1)
    lower = np.where(current, np.inf, threshold - levels).min(axis=-1)
    return np.minimum(upper, lower), upper, lower


def plateau_middle(eye):
    """Index of the middle of the run of phases about the widest eye that stay within
    PLATEAU_SHARE of it, so that a flat-topped eye is sampled in its middle, not at an edge."""
    best = int(np.argmax(eye))
    near = eye >= eye[best] - PLATEAU_SHARE * abs(eye[best])
    low = high = best
    while low > 0 and near[low - 1]:
        low -= 1
    while high < len(eye) - 1 and near[high + 1]:
        high += 1
    return (low + high) // 2


class Pulse:
    """One boost code's pulse response at the CTLE output, read at a bit's sampling instant and its lags.

    Lags run from post (oldest bit) down to -pre, so a row lines up with a window of symbols in
    time order.
    """

    def __init__(self, figures, boost, jitter_room):
        self.ui = figures.ui_s
        self.time, self.wave = pulse.pulse_response(
            figures.frequency_hz, figures.front[boost], self.ui, TX_EDGE, BIT_AMPLITUDE,
            resolution=PULSE_RESOLUTION)
        self.step = self.time[1] - self.time[0]
        record = self.time[-1] + self.step
        self.peak = float(self.time[int(np.argmax(self.wave))])
        # The centre lies within half a UI of the peak, and a sampling instant may lie a further
        # UI and the jitter's room either side of it.
        room = 1.5 * self.ui + jitter_room
        self.pre = int(min(MAX_PRECURSORS, math.floor((self.peak - room) / self.ui)))
        self.post = int(math.floor((record - self.peak - room) / self.ui)) - 1
        if self.pre < 0 or self.post < 1:
            raise FigureError(f"the pulse of boost {boost} peaks too near the end of its record")
        self.lags = np.arange(self.post, -self.pre - 1, -1)
        self.lag_steps = self.lags * self.ui / self.step
        self.slope = np.append(np.diff(self.wave), 0.0)
        self.earliest, self.latest = self.peak - room, self.peak + room

    def rows(self, instants):
        # linear interpolation on the uniform time grid, by index arithmetic
        instants = np.asarray(instants, dtype=float)
        if instants.size and (instants.min() < self.earliest or instants.max() > self.latest):
            raise ValueError("a sampling instant lies outside the pulse record's room about its peak")
        position = instants[:, None] / self.step + self.lag_steps[None, :]
        index = position.astype(np.int64)
        return self.wave[index] + (position - index) * self.slope[index]


class FixedCursors:
    """Cursors given outright (h0, h1, h2, ...), the same at every phase."""

    def __init__(self, cursors):
        cursors = np.asarray(cursors, dtype=float)
        if cursors.ndim != 1 or cursors.size < 1 or not np.all(np.isfinite(cursors)):
            raise ValueError("cursors must be a non-empty list of finite volts")
        self.pre, self.post = 0, cursors.size - 1
        self.lags = np.arange(self.post, -1, -1)
        self.row = cursors[::-1].copy()
        self.peak = 0.0

    def rows(self, instants):
        return np.broadcast_to(self.row, (len(instants), self.row.size))


class Link:
    def __init__(self, params, cursors=None):
        self.figures = Figures.read(params)
        self.ui = self.figures.ui_s
        self.fixed = None if cursors is None else FixedCursors(cursors)
        self._pulses = {}
        self._centres = {}
        self._noise = {}

    def pulse(self, boost):
        if self.fixed is not None:
            return self.fixed
        boost = check_code(boost, 8, "boost")
        if boost not in self._pulses:
            room = JITTER_ROOM * self.figures.jitter_rms_s
            self._pulses[boost] = Pulse(self.figures, boost, room)
        return self._pulses[boost]

    def slicer_level(self, linear):
        if self.fixed is not None:
            return linear
        return compress(linear, self.figures.limit_v)

    def termination_scale(self, term, drift=0.0):
        """Pad level at this leg code against the code the front response was taken at."""
        if term is None:
            return 1.0
        rdiff = self.figures.legs_rdiff_ohm
        divider = lambda r: r / (r + 100.0)  # noqa: E731
        return divider(rdiff[check_code(term, 32, "term")] * (1 + drift)) / divider(
            rdiff[self.figures.front_term_code])

    def levels(self, boost, symbols, instants, scale=1.0, noise=None, limited=True):
        """Slicer-input levels of consecutive bits from their symbol windows.

        symbols runs from post bits before the first sampled bit to pre bits after the last, and
        instants holds each bit's sampling time from its own start. scale multiplies the signal,
        and noise, in volts at the CTLE output, is added before the CTLE's limit.
        """
        shape = self.pulse(boost)
        windows = sliding_window_view(np.asarray(symbols, dtype=float), shape.post + shape.pre + 1)
        if len(windows) != len(instants):
            raise ValueError("symbols do not cover the sampled bits and their lags")
        linear = np.einsum("nk,nk->n", windows, shape.rows(instants)) * scale
        if noise is not None:
            linear = linear + noise
        return self.slicer_level(linear) if limited else linear

    def periodic_levels(self, boost, instants):
        """Levels of PRBS7 sent without end, one row a sampling instant (from a bit's start), and
        the pulse's h1 at each instant.

        Under the CTLE's limit h1 is half the difference of a bit's level with the bit before it
        sent as a 1 and as a 0, the rest of the pattern kept, averaged over the period.
        """
        shape = self.pulse(boost)
        symbols = 2.0 * prbs7(PRBS7_PERIOD) - 1
        windows = symbols[(np.arange(PRBS7_PERIOD)[:, None] - shape.lags[None, :]) % PRBS7_PERIOD]
        rows = shape.rows(instants)
        linear = rows @ windows.T
        if shape.pre + shape.post == 0:
            return self.slicer_level(linear), np.zeros(len(instants))
        cursor = rows[:, [list(shape.lags).index(1)]]
        others = linear - cursor * symbols[np.arange(-1, PRBS7_PERIOD - 1)][None, :]
        h1 = (self.slicer_level(others + cursor) - self.slicer_level(others - cursor)).mean(axis=1) / 2
        return self.slicer_level(linear), h1

    def centre(self, boost):
        """(cursor time, eye, h1) at the phase with the widest DFE-conditioned eye.

        The phase is searched over one UI about the pulse's peak, on PRBS7 sent without end and
        with the tap at the pulse's own h1.
        """
        boost = 0 if self.fixed is not None else boost
        if boost not in self._centres:
            shape = self.pulse(boost)
            if self.fixed is not None:
                instants = np.zeros(1)
            else:
                instants = shape.peak + np.arange(-self.ui / 2, self.ui / 2, CENTRE_STEP)
            levels, h1 = self.periodic_levels(boost, instants)
            bits = prbs7(PRBS7_PERIOD)
            eye = conditioned_margin(levels, bits, np.roll(bits, 1), h1)[0]
            best = plateau_middle(eye)
            self._centres[boost] = (float(instants[best]), float(eye[best]), float(h1[best]))
        return self._centres[boost]

    def eye_with_tap(self, boost, tap):
        time, _, _ = self.centre(boost)
        bits = prbs7(PRBS7_PERIOD)
        levels, _ = self.periodic_levels(boost, np.array([time]))
        return float(conditioned_margin(levels, bits, np.roll(bits, 1), self.figures.tap_h1_v[tap])[0][0])

    def noise_rms(self, boost):
        """Input noise at the slicers: the pad figure times the CTLE's peak gain up to 1 GHz.

        The CTLE's own gain is the front response over the channel's, pads included, since the
        far end's source sees half its voltage at a matched pad.
        """
        if boost not in self._noise:
            figures = self.figures
            band = figures.frequency_hz <= NOISE_BAND_HZ
            if not band.any():
                raise FigureError("the front response has no point at or below 1 GHz")
            channel = s21(ChannelParameters(length=figures.channel_length_m), figures.frequency_hz[band],
                          load_capacitance=PAD_CAPACITANCE)
            gain = np.abs(figures.front[check_code(boost, 8, "boost")][band] / (channel / 2))
            self._noise[boost] = figures.noise_rms_v * float(gain.max())
        return self._noise[boost]

    def choose_codes(self):
        """Boost code with the widest DFE-conditioned eye, and the tap code whose h1 is nearest the pulse's."""
        taps = self.figures.tap_h1_v
        best = None
        for boost in range(8):
            _, _, h1 = self.centre(boost)
            tap = int(np.argmin(np.abs(taps - h1)))
            eye = self.eye_with_tap(boost, tap)
            if best is None or eye > best[2]:
                best = (boost, tap, eye)
        return dict(boost=best[0], tap=best[1])


def check_code(code, count, name):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < count:
        raise ValueError(f"{name} must be a code 0 to {count - 1}, got {code!r}")
    return int(code)


def cursor_time(params, boost):
    """Seconds from the start of a bit at the far end's sources to the model's eye centre."""
    return Link(params).centre(boost)[0]


def choose_codes(params):
    return Link(params).choose_codes()


def _sent_symbols(bits, first, last, pre, post):
    """Symbols of bits first - post to last + pre, idle (0) before the first bit and held after the last."""
    index = np.arange(first - post, last + pre + 1)
    symbols = 2.0 * bits[np.clip(index, 0, len(bits) - 1)] - 1
    symbols[index < 0] = 0.0
    return symbols


def sampling_margin(params, codes, bits, indices, phase_offset_s=0.0):
    """Noise-free DFE-conditioned margin of the sent bits at the slicer input, worse side.

    Bit 0 is the first bit sent, the far end idles at its mid level before it and holds its last
    level after the end. Each bit in indices is sampled at cursor_time + phase_offset_s and judged
    against +-h1 of the tap DAC at codes["tap"] by the bit before. Returns (margin, upper, lower).
    """
    link = Link(params)
    bits = check_bits(bits)
    indices = np.asarray(indices)
    if indices.ndim != 1 or indices.size == 0 or not np.issubdtype(indices.dtype, np.integer):
        raise ValueError("indices must be a non-empty 1-D array of bit numbers")
    if indices.min() < 1 or indices.max() >= len(bits):
        raise ValueError("every index needs the bit before it and must lie within bits")
    if not math.isfinite(phase_offset_s):
        raise ValueError("phase offset must be finite")
    boost = check_code(codes["boost"], 8, "boost")
    tap = check_code(codes["tap"], 32, "tap")
    shape = link.pulse(boost)
    instant = link.centre(boost)[0] + phase_offset_s
    scale = link.termination_scale(codes.get("term"))

    first, last = int(indices.min()), int(indices.max())
    symbols = _sent_symbols(bits, first, last, shape.pre, shape.post)
    stretch = link.levels(boost, symbols, np.full(last - first + 1, instant), scale)
    levels = stretch[indices - first]
    margin, upper, lower = conditioned_margin(levels, bits[indices], bits[indices - 1],
                                              link.figures.tap_h1_v[tap])
    return float(margin), float(upper), float(lower)


SCAN_SIDES = ("one_upper", "one_lower", "zero_upper", "zero_lower")


def scan_margin(params, training):
    """Vertical margin from the scan's edge codes, in volts at the data slicers' input.

    The data threshold of a class is the tap DAC's +h1 (previous bit 1) or -h1 (previous bit 0)
    about the monitor's zero code, read with tap 0. Each side is the distance from that threshold
    to the monitor's threshold at the edge code, with the monitor's own h1 copy, upper sides above
    and lower sides below. At x2 the h1 copy doubles with the range, so the monitor at its zero
    code sits near 2 h1 and is not the data threshold. An edge flagged not found reads as its
    bound and is listed in not_found.

    The edges are codes of the range the scan ran in, training["mon_range"] (0 for x1, 1 for x2),
    and are read against that range's table and zero (mon_zero at x1, mon_zero_x2 at x2).
    """
    figures = Figures.read(params)
    try:
        scan = training["scan"]
        edges, flags = scan["edges"], scan["not_found"]
        mon_range = training["mon_range"]
        if not isinstance(mon_range, int) or isinstance(mon_range, bool) or mon_range not in (0, 1):
            raise ValueError(f"mon_range must be 0 or 1, got {mon_range!r}")
        zero_key = "mon_zero_x2" if mon_range else "mon_zero"
        zero = check_code(training[zero_key], 128, zero_key)
        tap = check_code(training["tap"], 32, "tap")
    except (KeyError, TypeError) as missing:
        raise ValueError(f"training result lacks {missing}") from None
    sides, not_found = {}, []
    for side in SCAN_SIDES:
        if side not in edges or side not in flags:
            raise ValueError(f"training scan lacks the {side} edge")
        if not isinstance(flags[side], bool):
            raise ValueError(f"not_found flag of {side} must be true or false")
        sign = 1 if side.startswith("one") else 0
        h1 = figures.tap_h1_v[tap]
        threshold = figures.monitor_threshold(zero, 0, sign, mon_range) + (h1 if sign else -h1)
        edge = figures.monitor_threshold(check_code(edges[side], 128, side), tap, sign, mon_range)
        sides[side] = float(edge - threshold if side.endswith("upper") else threshold - edge)
        if flags[side]:
            not_found.append(side)
    worst = min(sides, key=sides.get)
    return dict(margin_v=sides[worst], worst=worst, sides=sides, not_found=not_found, mon_range=mon_range)


class _NoisyPrbs:
    """PRBS7 through the model with input noise and random jitter from a seeded generator.

    Each of the 127 positions in the period is one ISI pattern, repeated over the periods, so a
    position's samples scatter about its level from noise and jitter alone.
    """

    def __init__(self, params, codes, seed, salt, periods):
        if int(periods) < 2:
            raise ValueError("at least two PRBS7 periods are needed for a spread")
        self.link = Link(params)
        self.boost = check_code(codes["boost"], 8, "boost")
        tap = check_code(codes["tap"], 32, "tap")
        shape = self.link.pulse(self.boost)
        self.figures = self.link.figures
        rng = np.random.default_rng([int(seed), salt])

        self.period = prbs7(PRBS7_PERIOD)
        self.periods = int(periods)
        self.count = self.periods * PRBS7_PERIOD
        # whole periods ahead of the first sampled bit, at least one and as many as the tail reaches back
        lead = max(1, -(-shape.post // PRBS7_PERIOD))
        bits = np.tile(self.period, self.periods + lead + 1)
        first = lead * PRBS7_PERIOD
        self.symbols = 2.0 * bits[first - shape.post: first + self.count + shape.pre] - 1
        self.slicer_noise_rms = self.link.noise_rms(self.boost)
        self.jitter = self.figures.jitter_rms_s * rng.standard_normal(self.count)
        self.noise = self.slicer_noise_rms * rng.standard_normal(self.count)
        self.centre = self.link.centre(self.boost)[0]
        self.scale = self.link.termination_scale(codes.get("term"))
        self.current = bits[first: first + self.count].astype(bool)
        previous = bits[first - 1: first + self.count - 1].astype(bool)
        self.threshold = np.where(previous, 1.0, -1.0) * self.figures.tap_h1_v[tap]

    def distances(self, offset_s=0.0):
        """Distance of every sample to its threshold, a row for each period."""
        levels = self.link.levels(self.boost, self.symbols, self.centre + offset_s + self.jitter,
                                  self.scale, self.noise)
        distance = np.where(self.current, levels - self.threshold, self.threshold - levels)
        return distance.reshape(self.periods, PRBS7_PERIOD)


def ber_margin(params, codes, seed):
    """Vertical margin left at an error rate of 1e-12, estimated from the noisy model.

    PRBS7 runs for BER_PERIODS periods with the input noise and random jitter on. We take every
    position's mean and standard deviation of its distance to its threshold (+-h1 of the tap DAC
    by the bit before) and extrapolate that Gaussian to 1e-12, mean - Q^-1(1e-12) sigma with
    Q^-1(1e-12) = 7.03. The margin is the least over positions and both sides. It counts no
    slicer offset, hysteresis or metastability.
    """
    run = _NoisyPrbs(params, codes, seed, 0xBE12, BER_PERIODS)
    distance = run.distances()
    q = NormalDist().inv_cdf(1 - BER_TARGET)
    extrapolated = distance.mean(axis=0) - q * distance.std(axis=0, ddof=1)
    ones = run.period.astype(bool)
    return dict(margin_v=float(extrapolated.min()),
                upper_v=float(extrapolated[ones].min()), lower_v=float(extrapolated[~ones].min()),
                noise_rms_v=run.figures.noise_rms_v, slicer_noise_rms_v=run.slicer_noise_rms,
                jitter_rms_s=run.figures.jitter_rms_s, bits=run.count, q=q)


def bathtub(params, codes, seed, offsets_s, periods=BER_PERIODS):
    """Estimated error rate against the sampling instant, for the bathtub.

    The noisy model runs as in ber_margin, with the sampling instant moved by each offset from
    the eye's centre. Each position's error rate is the Gaussian tail Q(mean / sigma) of its
    distance to its threshold, and the rate at an offset is the average over positions, as every
    position is sent equally often. Noise and jitter draws are the same at every offset.
    """
    offsets = np.asarray(offsets_s, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise ValueError("offsets must be a non-empty 1-D array of finite times")
    run = _NoisyPrbs(params, codes, seed, 0xBA7, periods)
    tail = np.vectorize(lambda x: NormalDist().cdf(x))
    rates = []
    for offset in offsets:
        distance = run.distances(offset)
        mean, spread = distance.mean(axis=0), distance.std(axis=0, ddof=1)
        rates.append(float(np.mean(tail(-mean / np.maximum(spread, 1e-12)))))
    return dict(offsets_s=offsets.tolist(), error_rate=rates, bits=run.count,
                noise_rms_v=run.figures.noise_rms_v, jitter_rms_s=run.figures.jitter_rms_s)
