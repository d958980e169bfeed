"""The lane's analog blocks as the control logic sees them, word by word, from one corner's block figures."""

import math
from dataclasses import dataclass, field

import numpy as np

from model.link import Link, check_code, prbs7, PRBS7_PERIOD

# slicer to deserialiser output, about 12 ns, in 4 ns words
LATENCY_WORDS = 3

BITS_PER_WORD = 8
SLICERS = ("ep", "en", "op", "on", "mon")
VCM_WINDOW_V = 10e-3
CHUNK_BITS = 4096
SHORT_RUN = 64
LOOKAHEAD_WORDS = 64
NOISE_STREAM, JITTER_STREAM, COMPARATOR_STREAM, GARBAGE_STREAM = range(4)

# The comparator's decision noise, referred to its inputs. 0.5 mV rms is of the order of a
# StrongARM's thermal noise with large input devices, and a tenth of the replica's step a code,
# so only the code nearest balance gives mixed decisions and the majority vote has work to do.
CMP_NOISE_RMS_V = 0.5e-3


@dataclass
class Pins:
    en: int = 0
    cal: int = 0
    cal_en: int = 0
    cmp_swap: int = 0
    force_sel: int = 0
    term: int = 16
    boost: int = 0
    tap: int = 0
    trims: dict = field(default_factory=lambda: dict(ep=16, en=16, op=16, on=16, mon=16))
    mon_code: int = 64
    h1sign: int = 1
    mon_range: int = 0


def recur(if_one, if_zero, start):
    """q[j] = if_one[j] when q[j-1] is 1 and if_zero[j] when it is 0, with q[-1] = start.

    Where the two agree q is fixed. Between fixed points a hold (1 after a 1, 0 after a 0) keeps q
    and the opposite case flips it, so q is the last fixed value, flipped once for every flip since.
    """
    if_one = np.asarray(if_one, dtype=bool)
    if_zero = np.asarray(if_zero, dtype=bool)
    if len(if_one) <= SHORT_RUN:
        state, out = bool(start), []
        for one, zero in zip(if_one.tolist(), if_zero.tolist()):
            state = one if state else zero
            out.append(state)
        return np.array(out, dtype=np.uint8)
    fixed = if_one == if_zero
    flips = np.cumsum(if_zero & ~if_one)
    last_fixed = np.maximum.accumulate(np.where(fixed, np.arange(len(fixed)), -1))
    anchored = last_fixed >= 0
    anchor = last_fixed.clip(0)
    base = np.where(anchored, if_one[anchor], bool(start))
    since = flips - np.where(anchored, flips[anchor], 0)
    return (base ^ (since % 2 == 1)).astype(np.uint8)


class AnalogSide:
    def __init__(self, params, seed=1, noise=True, jitter=True, *, cmp_offset_v=0.0, rpin_ohm=None,
                 slicer_offset_v=None, stuck=None, vcm_tau_s=None, pattern="prbs7", cursors=None,
                 replica_drift_per_s=0.0, cmp_stuck=None, trim_v=None):
        self.link = Link(params, cursors)
        figures = self.figures = self.link.figures
        self.noise, self.jitter = bool(noise), bool(jitter)

        self.cmp_offset_v = _finite(cmp_offset_v, "cmp_offset_v")
        self.rpin_ohm = figures.rpin_ohm if rpin_ohm is None else float(rpin_ohm)
        if math.isnan(self.rpin_ohm) or self.rpin_ohm < 0:
            raise ValueError(f"rpin_ohm must be 0 to infinity, got {rpin_ohm}")
        self.slicer_offset_v = dict.fromkeys(SLICERS, 0.0)
        for name, value in (slicer_offset_v or {}).items():
            self.slicer_offset_v[_slicer(name)] = _finite(value, f"slicer_offset_v[{name}]")
        # a slicer's own trim table, as a mismatch sample gives it, in place of the corner's
        self.trim_v = dict.fromkeys(SLICERS, figures.trim_v)
        for name, table in (trim_v or {}).items():
            self.trim_v[_slicer(name)] = _trim_table(table, f"trim_v[{name}]")
        self.stuck = {}
        for name, value in (stuck or {}).items():
            if value not in (0, 1):
                raise ValueError(f"stuck[{name}] must be 0 or 1, got {value!r}")
            self.stuck[_slicer(name)] = int(value)
        self.vcm_tau_s = figures.vcm_tau_s if vcm_tau_s is None else _finite(vcm_tau_s, "vcm_tau_s")
        if self.vcm_tau_s <= 0:
            raise ValueError("vcm_tau_s must be positive")
        if pattern not in ("prbs7", "zeros"):
            raise ValueError(f"pattern must be prbs7 or zeros, got {pattern!r}")
        self.pattern = pattern
        self.drift = _finite(replica_drift_per_s, "replica_drift_per_s")
        self.cmp_stuck = cmp_stuck

        self.seed = int(seed)
        self.cmp_rng = np.random.default_rng([self.seed, COMPARATOR_STREAM])
        self.garbage_rng = np.random.default_rng([self.seed, GARBAGE_STREAM])
        self._chunks = {}
        self._points = {}
        self._ahead = None
        self.period = 2.0 * prbs7(PRBS7_PERIOD) - 1

        self.position = 0
        self.last = dict.fromkeys(SLICERS, 0)
        self.decision = 0
        self.time = 0.0
        self.vcm = 0.0
        self.en = 0

    # centre tap

    def _follow(self, time_s, pins):
        """Move the centre tap over the time since the last call, toward its target while en was high."""
        elapsed = max(0.0, time_s - self.time)
        target = self.figures.vcm_target_v if self.en else 0.0
        self.vcm = target + (self.vcm - target) * math.exp(-elapsed / self.vcm_tau_s)
        self.time = max(self.time, time_s)
        self.en = 1 if pins.en else 0

    def _settled(self):
        return self.en and abs(self.vcm - self.figures.vcm_target_v) <= VCM_WINDOW_V

    # replica and comparator

    @property
    def cmp_stuck(self):
        """cal_cmp's output held at 0 or 1 whatever its inputs, or None for a working comparator.
        A case may set it in mission to kill the comparator after a good bring-up."""
        return self._cmp_stuck

    @cmp_stuck.setter
    def cmp_stuck(self, value):
        if value is not None and (isinstance(value, bool) or value not in (0, 1)):
            raise ValueError(f"cmp_stuck must be None, 0 or 1, got {value!r}")
        self._cmp_stuck = None if value is None else int(value)

    def rcal(self, time_s, term):
        figures = self.figures
        replica = figures.replica_ohm[check_code(term, 32, "term")] * (1 + self.drift * time_s)
        if math.isinf(self.rpin_ohm):
            return figures.vdd
        return figures.vdd * self.rpin_ohm / (replica + self.rpin_ohm)

    def compare(self, time_s, pins):
        """cal_cmp's decision on a rising cmp_clk. cmp_swap swaps its inputs, so the offset changes side."""
        self._follow(time_s, pins)
        if pins.cal_en:
            rcal, vref = self.rcal(time_s, pins.term), self.figures.vref_v
        else:
            rcal = vref = 0.0
        plus, minus = (vref, rcal) if pins.cmp_swap else (rcal, vref)
        noise = CMP_NOISE_RMS_V * self.cmp_rng.standard_normal() if self.noise else 0.0
        if self._cmp_stuck is not None:
            return self._cmp_stuck
        return int(plus - minus + noise > self.figures.comparator_offset_v + self.cmp_offset_v)

    # data path

    def _symbols(self, first, last):
        if self.pattern == "zeros":
            return -np.ones(last - first + 1)
        return self.period[np.arange(first, last + 1) % PRBS7_PERIOD]

    def _draws(self, chunk, stream):
        """Standard normal draws of one chunk of bits, seeded by the chunk, so that every bit keeps
        its own noise and jitter however the calls split the words."""
        return np.random.default_rng([self.seed, stream, chunk]).standard_normal(CHUNK_BITS)

    def _linear_chunk(self, chunk, boost):
        key = (chunk, boost)
        if key not in self._chunks:
            link = self.link
            shape = link.pulse(boost)
            first = chunk * CHUNK_BITS
            instants = np.full(CHUNK_BITS, link.centre(boost)[0])
            if self.jitter and link.fixed is None:
                instants = instants + self.figures.jitter_rms_s * self._draws(chunk, JITTER_STREAM)
            symbols = self._symbols(first - shape.post, first + CHUNK_BITS - 1 + shape.pre)
            noise = self._draws(chunk, NOISE_STREAM) if self.noise else np.zeros(CHUNK_BITS)
            if len(self._chunks) >= 4:
                self._chunks.pop(next(iter(self._chunks)))
            self._chunks[key] = (link.levels(boost, symbols, instants, 1.0, None, limited=False), noise)
        return self._chunks[key]

    def slicer_levels(self, time_s, pins, count):
        """Levels at the slicer input of the next count bits. With cal set the CTLE's gates sit at
        VCM, so only the receiver's own noise is left."""
        link = self.link
        boost = check_code(pins.boost, 8, "boost")
        first, stop = self.position, self.position + count
        signal, noise = [], []
        for chunk in range(first // CHUNK_BITS, (stop - 1) // CHUNK_BITS + 1 if count else 0):
            start = chunk * CHUNK_BITS
            low, high = max(first, start) - start, min(stop, start + CHUNK_BITS) - start
            linear, draws = self._linear_chunk(chunk, boost)
            signal.append(linear[low:high])
            noise.append(draws[low:high])
        signal = np.concatenate(signal) if signal else np.zeros(0)
        noise = np.concatenate(noise) if noise else np.zeros(0)
        if pins.cal:
            return link.slicer_level(self.figures.cal_noise() * noise if self.noise else noise)
        noise = link.noise_rms(boost) * noise
        scale = link.termination_scale(pins.term, self.drift * time_s)
        return link.slicer_level(signal * scale + noise)

    def switching_points(self, pins):
        """Each slicer's switching point at the slicer input: its threshold, trim and offset."""
        key = (pins.tap, pins.mon_code, bool(pins.h1sign), pins.mon_range,
               tuple(pins.trims[name] for name in SLICERS))
        if key not in self._points:
            figures = self.figures
            h1 = figures.tap_h1_v[check_code(pins.tap, 32, "tap")]
            monitor = figures.monitor_threshold(check_code(pins.mon_code, 128, "mon_code"), pins.tap,
                                                1 if pins.h1sign else 0, pins.mon_range)
            threshold = dict(ep=h1, en=-h1, op=h1, on=-h1, mon=monitor)
            self._points[key] = {
                name: float(threshold[name] + self.trim_v[name][check_code(pins.trims[name], 32, f"trim of {name}")]
                            + figures.slicer_offset_v + self.slicer_offset_v[name])
                for name in SLICERS}
        return self._points[key]

    def decide(self, name, levels, point, last):
        """One slicer's decisions from its last one. After a 1 its switching point sits half the
        hysteresis lower, after a 0 as much higher, and within resolve_v of it the decision of the
        cycle before stands."""
        if name in self.stuck:
            return np.full(len(levels), self.stuck[name], dtype=np.uint8)
        band = self.figures.hysteresis_v / 2 + self.figures.resolve_v
        if len(levels) <= SHORT_RUN:
            state, decided = last, []
            for level in levels.tolist():
                state = level > point - band if state else level >= point + band
                decided.append(state)
            return np.array(decided, dtype=np.uint8)
        return recur(levels > point - band, levels >= point + band, last)

    def _decided_words(self, time_s, pins, count):
        """Data and monitor words from the current position and slicer states, and the states
        after every word (one column a slicer, then the data decision)."""
        bits = count * BITS_PER_WORD
        levels = self.slicer_levels(time_s, pins, bits)
        points = self.switching_points(pins)
        lanes = dict(ep=levels[0::2], en=levels[0::2], op=levels[1::2], on=levels[1::2], mon=levels[0::2])
        decided = {name: self.decide(name, lanes[name], points[name], self.last[name]) for name in SLICERS}
        plus = np.empty(bits, dtype=np.uint8)
        minus = np.empty(bits, dtype=np.uint8)
        plus[0::2], minus[0::2] = decided["ep"], decided["en"]
        plus[1::2], minus[1::2] = decided["op"], decided["on"]

        # loop-unrolled tap: a 1 before the bit selects the + slicer, unless force1 pins it
        if pins.force_sel & 2:
            data = plus if pins.force_sel & 1 else minus
        else:
            data = recur(plus, minus, self.decision)

        half = BITS_PER_WORD // 2
        states = np.column_stack([decided[name].reshape(count, half)[:, -1] for name in SLICERS]
                                 + [data.reshape(count, BITS_PER_WORD)[:, -1]])
        return data.reshape(count, BITS_PER_WORD), decided["mon"].reshape(count, half), states

    def words(self, time_s, pins, count):
        """The next count words: data (count, 8) with e0 o0 ... e3 o3, oldest first, and mon (count, 4).

        Words are decided LOOKAHEAD_WORDS at a time and handed out while the pins stay as they
        were, since one call a word would otherwise spend most of its time in numpy's overhead.
        """
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
            raise ValueError(f"count must be a whole number of words, got {count!r}")
        self._follow(time_s, pins)
        bits = count * BITS_PER_WORD

        # CTLE off or centre tap not settled: the slicers decide on whatever they see
        if not self._settled():
            self._ahead = None
            self.position += bits
            data = self.garbage_rng.integers(0, 2, (count, BITS_PER_WORD), dtype=np.uint8)
            monitor = self.garbage_rng.integers(0, 2, (count, BITS_PER_WORD // 2), dtype=np.uint8)
            self.last = {name: int(self.garbage_rng.integers(0, 2)) for name in SLICERS}
            if bits:
                self.decision = int(data[-1, -1])
            return data, monitor

        key = (pins.en, pins.cal, pins.cal_en, pins.cmp_swap, pins.force_sel, pins.term, pins.boost, pins.tap,
               tuple(pins.trims[name] for name in SLICERS), pins.mon_code, pins.h1sign, pins.mon_range)
        ahead = self._ahead
        if ahead is None or ahead[0] != key or len(ahead[1]) < count:
            ahead = self._ahead = (key, *self._decided_words(time_s, pins, max(count, LOOKAHEAD_WORDS)))
        _, data, monitor, states = ahead
        self._ahead = (key, data[count:], monitor[count:], states[count:])
        self.position += bits
        if count:
            *slicers, self.decision = (int(state) for state in states[count - 1])
            self.last = dict(zip(SLICERS, slicers))
        return data[:count].copy(), monitor[:count].copy()

    def choose_codes(self):
        return self.link.choose_codes()


def _slicer(name):
    if name not in SLICERS:
        raise ValueError(f"no slicer named {name!r}; slicers are {', '.join(SLICERS)}")
    return name


def _trim_table(table, name):
    if isinstance(table, (str, bytes)) or not hasattr(table, "__len__") or len(table) != 32:
        raise ValueError(f"{name} must hold 32 values, one a trim code")
    if any(isinstance(value, bool) for value in table):
        raise ValueError(f"{name} holds a bool")
    try:
        values = np.array(table, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds something other than numbers") from None
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be 32 finite volts")
    values.setflags(write=False)
    return values


def _finite(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite")
    return value
