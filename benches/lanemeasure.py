"""Measurements of the lane bench: PRBS7, waveform reading and sampling, alignment, DFE eye margin, clocks."""

import math
from pathlib import Path

import numpy as np

PRBS7_PERIOD = 127


def prbs7(count, seed=0x7F):
    """PRBS7 bits of x^7 + x^6 + 1, so b[n] = b[n-6] ^ b[n-7].

    The seed gives the first seven bits, most significant first, and they are output as they are.
    """
    if not 0 < seed < 0x80:
        raise ValueError(f"PRBS7 seed must be 1 to 127, got {seed}")
    if count < 0:
        raise ValueError("count must not be negative")
    bits = np.zeros(max(count, 7), dtype=np.uint8)
    bits[:7] = [(seed >> (6 - k)) & 1 for k in range(7)]
    for n in range(7, count):
        bits[n] = bits[n - 6] ^ bits[n - 7]
    return bits[:count]


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no wrdata file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise ValueError(f"{path}: empty file or no header")
        missing = [name for name in names if name not in header]
        if missing:
            raise KeyError(f"{path}: no column {', '.join(missing)} in {' '.join(header)}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: non-finite value")
            rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data rows")
    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}


def sample(time, wave, instants):
    """Linear interpolation of wave at instants, every one of which must lie inside the record."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave must be equal 1-D arrays of two points or more")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not run backwards")
    if not (np.all(np.isfinite(wave)) and np.all(np.isfinite(instants))):
        raise ValueError("non-finite value in wave or instants")
    outside = (instants < time[0]) | (instants > time[-1])
    if np.any(outside):
        first = instants[outside][0]
        raise ValueError(f"instant {first:.4g} outside the record {time[0]:.4g} to {time[-1]:.4g}")
    return np.interp(instants, time, wave)


def _check_bits(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D bit array")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return bits.astype(np.uint8)


def align(received, sent_period):
    """Offset of received within the periodic sent pattern that gives the fewest errors.

    sent_period is one period of the sent bits, or the number 127 for prbs7(127) with its
    default seed. received[i] is compared with sent_period[(offset + i) % period]. Returns
    (offset, errors, compared, runner_up_errors), where runner_up_errors is the least count
    over every other offset. A caller should refuse the alignment when the two are close.
    """
    received = _check_bits(received, "received")
    if isinstance(sent_period, (int, np.integer)) and not isinstance(sent_period, bool):
        if sent_period != PRBS7_PERIOD:
            raise ValueError(f"only the PRBS7 period {PRBS7_PERIOD} can be given as a number")
        sent_period = prbs7(PRBS7_PERIOD)
    pattern = _check_bits(sent_period, "sent_period")
    period = pattern.size
    if period < 2:
        raise ValueError("the sent period must hold two bits or more")
    index = (np.arange(period)[:, None] + np.arange(received.size)[None, :]) % period
    errors = np.count_nonzero(pattern[index] != received[None, :], axis=1)
    order = np.argsort(errors, kind="stable")
    best = int(order[0])
    return best, int(errors[best]), int(received.size), int(errors[order[1]])


def dfe_margin(values, bits, h1):
    """DFE-conditioned eye margin of sampled values against the bits they carry.

    Bit n >= 1 is judged against +h1 after a 1 and -h1 after a 0. Returns
    (margin, upper, lower): upper is the least value - threshold over ones, lower the least
    threshold - value over zeros, margin the smaller. A negative margin is an error in the eye.
    """
    values = np.asarray(values, dtype=float)
    bits = _check_bits(bits, "bits")
    if values.shape != bits.shape:
        raise ValueError("values and bits differ in length")
    if not np.all(np.isfinite(values)) or not math.isfinite(h1):
        raise ValueError("non-finite value or h1")
    threshold = np.where(bits[:-1] == 1, h1, -h1)
    current, level = bits[1:], values[1:]
    ones, zeros = current == 1, current == 0
    if not ones.any() or not zeros.any():
        raise ValueError("need both ones and zeros after the first bit")
    upper = float(np.min(level[ones] - threshold[ones]))
    lower = float(np.min(threshold[zeros] - level[zeros]))
    return min(upper, lower), upper, lower


def channel_h1(values, bits):
    """First post-cursor of sampled values, from the level after a 1 against the level after a 0.

    Within each class of the present bit, half the difference of the mean value after a 1 and
    after a 0, then the mean of the two classes. Taking the difference inside a class keeps the
    main cursor out of it, however unevenly the pattern pairs a bit with the one before. Bit 0
    only serves as the first bit's predecessor.
    """
    values = np.asarray(values, dtype=float)
    bits = _check_bits(bits, "bits")
    if values.shape != bits.shape:
        raise ValueError("values and bits differ in length")
    if not np.all(np.isfinite(values)):
        raise ValueError("non-finite value")
    previous, current, level = bits[:-1], bits[1:], values[1:]
    halves = []
    for present in (0, 1):
        after_one = level[(current == present) & (previous == 1)]
        after_zero = level[(current == present) & (previous == 0)]
        if after_one.size == 0 or after_zero.size == 0:
            raise ValueError(f"no bit {present} after a 1 or after a 0")
        halves.append((after_one.mean() - after_zero.mean()) / 2)
    return float(np.mean(halves))


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level upward (or downward), linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave must be equal 1-D arrays of two points or more")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise from point to point")
    if not (np.all(np.isfinite(wave)) and math.isfinite(level)):
        raise ValueError("non-finite value in wave or level")
    above = wave >= level if rising else wave <= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_skew(time, ck0, ck180, level, spacing):
    """Worst skew of ck180 against ck0 over a record, as the clock buffer's bench defines it.

    Every rising and every falling edge of ck0 is paired with the edge of ck180 in the same
    direction nearest spacing later, spacing being what the sources put between the phases.
    The skew of a pair is its interval less spacing. Returns the largest magnitude, with every
    rising and falling skew. A ck0 edge whose partner could lie past the record is left out.
    """
    if not (math.isfinite(spacing) and spacing > 0):
        raise ValueError("spacing must be positive")
    time = np.asarray(time, dtype=float)
    skews = {}
    for rising in (True, False):
        first = crossings(time, ck0, level, rising)
        second = crossings(time, ck180, level, rising)
        first = first[first + 1.5 * spacing <= time[-1]]
        if first.size == 0:
            raise ValueError("no ck0 edge with room for its ck180 partner in the record")
        found = []
        for edge in first:
            partner = second[np.abs(second - edge - spacing) < spacing / 2]
            if partner.size != 1:
                raise ValueError(f"{partner.size} ck180 edges pair with the ck0 edge at {edge:.4g} s")
            found.append(partner[0] - edge - spacing)
        skews["rise" if rising else "fall"] = np.array(found)
    worst = float(max(np.max(np.abs(values)) for values in skews.values()))
    return worst, skews["rise"], skews["fall"]


def duty_cycles(time, wave, level):
    """Duty cycle in % of every whole period in the record: high time over rising edge to rising edge."""
    up = crossings(time, wave, level, True)
    down = crossings(time, wave, level, False)
    if up.size < 2:
        raise ValueError("fewer than two rising edges in the record")
    duties = []
    for start, end in zip(up[:-1], up[1:]):
        fall = down[(down > start) & (down < end)]
        if fall.size != 1:
            raise ValueError(f"{fall.size} falling edges between rising edges at {start:.4g} and {end:.4g} s")
        duties.append(100 * (fall[0] - start) / (end - start))
    return np.array(duties)


def worst_duty(time, wave, level):
    """The duty cycle in % farthest from 50 % over the record's whole periods."""
    duties = duty_cycles(time, wave, level)
    return float(duties[np.argmax(np.abs(duties - 50))])


def energy_pj_per_bit(power_w, bit_rate):
    """Energy per bit in pJ from the mean power drawn (W) and the bit rate (bit/s)."""
    if not (math.isfinite(power_w) and math.isfinite(bit_rate)):
        raise ValueError("non-finite power or bit rate")
    if bit_rate <= 0:
        raise ValueError("bit rate must be positive")
    if power_w < 0:
        raise ValueError("power is negative; check the sign of the supply current")
    return power_w / bit_rate * 1e12


def eye_centre(time, wave, bits, t0, ui, steps):
    """Sampling phase within the UI that gives the widest DFE-conditioned eye.

    Bit k of bits is taken to occupy t0 + k*ui to t0 + (k+1)*ui on wave. Each of the steps
    phases (0, ui/steps, ...) is tried with the h1 that fits that phase, half the difference
    of the mean value after a 1 and after a 0. Returns (phase, margin, h1) of the best phase,
    the earliest one on a tie.
    """
    bits = _check_bits(bits, "bits")
    if steps < 1 or ui <= 0:
        raise ValueError("steps must be 1 or more and ui positive")
    previous_one = bits[:-1] == 1
    if previous_one.all() or not previous_one.any():
        raise ValueError("need bits after both a 1 and a 0")
    best = None
    for step in range(steps):
        phase = step * ui / steps
        values = sample(time, wave, t0 + np.arange(bits.size) * ui + phase)
        h1 = (values[1:][previous_one].mean() - values[1:][~previous_one].mean()) / 2
        margin = dfe_margin(values, bits, h1)[0]
        if best is None or margin > best[1]:
            best = (phase, margin, float(h1))
    return best


def agreement_pct(model, transistors):
    """Difference of the model's margin from the transistors', as a share of the transistors'."""
    if not (math.isfinite(model) and math.isfinite(transistors)):
        raise ValueError("non-finite margin")
    if transistors <= 0:
        raise ValueError("the transistors' margin must be positive to compare against")
    return abs(model - transistors) / transistors * 100


def split_decisions(values, plus, minus, h1):
    """Split decisions of a slicer pair on the samples that lie between its two thresholds.

    plus holds the decisions of the slicer at +h1 and minus those of the slicer at -h1, one a
    sample. A sample strictly between the thresholds splits right where each slicer decides as its
    own threshold says (the lower one 1, the higher one 0) and wrong where both decide the other
    way. Returns (right, wrong, between), between being the number of such samples.
    """
    values = np.asarray(values, dtype=float)
    plus = _check_bits(plus, "plus")
    minus = _check_bits(minus, "minus")
    if values.ndim != 1 or values.shape != plus.shape or values.shape != minus.shape:
        raise ValueError("values and both slicers' decisions differ in length")
    if not np.all(np.isfinite(values)) or not math.isfinite(h1):
        raise ValueError("non-finite value or h1")
    between = (values > -abs(h1)) & (values < abs(h1))
    plus_says = (values > h1).astype(np.uint8)
    minus_says = (values > -h1).astype(np.uint8)
    right = between & (plus == plus_says) & (minus == minus_says)
    wrong = between & (plus != plus_says) & (minus != minus_says)
    return int(np.count_nonzero(right)), int(np.count_nonzero(wrong)), int(np.count_nonzero(between))
