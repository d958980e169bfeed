"""What the model's own figures say the logic should find, to judge the registers against."""
import copy
import math
from statistics import NormalDist

import numpy as np

from model.analog import Pins
from model.figures import H1_SCALE_X2, THRESHOLD_X2
from model.link import PRBS7_PERIOD, prbs7

SLICERS = ("ep", "en", "op", "on", "mon")
EDGE_SIDES = ("one_upper", "one_lower", "zero_upper", "zero_lower")
MONITOR_ZERO_CODE = 64


def with_x2_range(params):
    """Block figures with a stand-in for the monitor's x2 range where the file has none.

    Block files from before the range pin hold only the x1 table. The stand-in is that table
    doubled about the DAC's zero code, with the h1 copy's scale as at x1. Only the cases use it,
    so the model itself still refuses x2 on such a file.
    """
    monitor = params["mon_dac"]
    keys = [path.split(".")[1] for path in (THRESHOLD_X2, H1_SCALE_X2)]
    if all(key in monitor for key in keys):
        return params
    if any(key in monitor for key in keys):
        raise ValueError("block figures hold one of the x2 range's two tables")
    table = np.asarray(monitor["threshold_v"], dtype=float)
    zero = table[MONITOR_ZERO_CODE]
    params = copy.deepcopy(params)
    params["mon_dac"][keys[0]] = (zero + 2 * (table - zero)).tolist()
    params["mon_dac"][keys[1]] = list(monitor["h1_scale"])
    return params


def crossing(values, level=0.0):
    """Fractional index where a table first passes level in its overall direction, or None.

    The direction is taken from the table's ends, so a table that rises overall gives the first
    index where it rises above level, even if it dips somewhere (a DAC's carry step can). Between
    neighbours the crossing is interpolated linearly.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a crossing needs a finite 1-D table of two values or more")
    if values[-1] == values[0]:
        raise ValueError("the table ends where it starts, so it has no direction")
    shifted = values - level if values[-1] > values[0] else level - values
    above = np.nonzero(shifted > 0)[0]
    if above.size == 0:
        return None
    index = int(above[0])
    if index == 0:
        return 0.0
    low, high = shifted[index - 1], shifted[index]
    return index - 1 + (0.0 - low) / (high - low)


def balance_code(side, time_s=0.0):
    """Fractional leg code at which RCAL equals the reference, from the model's replica table."""
    rcal = [side.rcal(time_s, code) for code in range(32)]
    return crossing(rcal, side.figures.vref_v)


def full_calibration(side, time_s=0.0):
    """Trips and TERM of a noise-free full termination sweep on the model at time_s.

    With the model's comparator, pass A (cmp_swap low) flips at the first code whose RCAL lies
    above the reference by more than the comparator's offset, and pass B at the first code whose
    RCAL is no further below the reference than that offset. A pass that never flips reads 32, and
    TERM is the floor of the mean of the trips, clipped to 31.
    """
    offset = side.figures.comparator_offset_v + side.cmp_offset_v
    above = [side.rcal(time_s, code) - side.figures.vref_v for code in range(32)]
    trip_a = next((code for code, value in enumerate(above) if value > offset), 32)
    trip_b = next((code for code, value in enumerate(above) if value >= -offset), 32)
    return {"a": trip_a, "b": trip_b, "term": min(31, (trip_a + trip_b) >> 1)}


def trim_crossings(side):
    """Fractional trim code of each data slicer at which its switching point passes zero (tap 0).

    A higher trim raises the switching point, so the count of ones with the line isolated falls
    through half its samples there.
    """
    points = []
    for code in range(32):
        pins = Pins(tap=0, trims=dict.fromkeys(SLICERS, code))
        points.append(side.switching_points(pins))
    return {name: crossing([point[name] for point in points]) for name in ("ep", "en", "op", "on")}


def nearest_trims(side):
    """Trim code of each data slicer whose switching point lies nearest zero at tap 0.

    Unlike trim_crossings this looks at every code, so a table that steps back somewhere
    is judged by its best code, not by its first crossing.
    """
    points = [side.switching_points(Pins(tap=0, trims=dict.fromkeys(SLICERS, code))) for code in range(32)]
    return {name: int(np.argmin([abs(point[name]) for point in points])) for name in ("ep", "en", "op", "on")}


def nearest_monitor(side, h1sign=1, trim=16, mon_range=0):
    """Monitor code whose switching point lies nearest zero at tap 0."""
    return int(np.argmin(np.abs(monitor_points(side, 0, h1sign, trim, mon_range))))


def points_mv(side, trims, mon_code):
    """Each slicer's switching point in mV at tap 0, with the given data trims, the monitor's trim at 16."""
    pins = Pins(tap=0, mon_code=mon_code, trims={**trims, "mon": 16})
    return {name: point * 1e3 for name, point in side.switching_points(pins).items()}


def stepped_back(table, code, step_v):
    """A trim table in which code lies step_v below code - 1, every higher code moved with it."""
    table = np.array(table, dtype=float)
    if table.ndim != 1 or not 0 < code < table.size or not np.all(np.isfinite(table)):
        raise ValueError(f"no code {code} with a code below it in a finite table of {table.size}")
    if not step_v > 0:
        raise ValueError(f"a step back must be positive, got {step_v}")
    table[code:] += table[code - 1] - step_v - table[code]
    return table


def tie_shares(table, sigma_v, band_v, samples, offsets=2001):
    """How often a sweep's crossing reads all ones and then none, over offsets spread across a rising table.

    Each code's decisions are taken as independent, a one at a switching point p coming with the
    chance Q((p - band) / sigma) after a one and Q((p + band) / sigma) after a zero. Returns the share
    of offsets at which the two codes about the crossing read all ones and none, and the share at
    which they do so while the lower code lies farther from zero, which a lower-on-tie rule loses.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 1 or table.size < 2 or not np.all(np.isfinite(table)) or table[-1] <= table[0]:
        raise ValueError("a rising finite table of two codes or more is needed")
    if not sigma_v > 0 or not band_v >= 0 or not int(samples) >= 1:
        raise ValueError("the noise must be positive, the band not negative and the samples one or more")
    tail = NormalDist().cdf
    tied = lost = 0.0
    grid = np.linspace(-table[-1], -table[0], offsets + 2)[1:-1]
    for offset in grid:
        points = table + offset
        upper = int(np.argmax(points > 0))
        lower = upper - 1
        chance = ((1 - tail((points[lower] - band_v) / sigma_v)) ** samples
                  * tail((points[upper] + band_v) / sigma_v) ** samples)
        tied += chance
        lost += chance if -points[lower] > points[upper] else 0.0
    return tied / grid.size, lost / grid.size


def monitor_zero(side, h1sign=1, trim=16, mon_range=0):
    """Fractional monitor code at which the monitor's switching point passes zero, at tap 0."""
    return crossing(monitor_points(side, 0, h1sign, trim, mon_range))


def class_levels(side, boost, term, instants_s=None):
    """Noise-free slicer-input levels of PRBS7 sent without end, split by the previous and present bit.

    Returns {(previous, present): levels} over the given sampling instants (by default the model's
    eye centre), as the model forms them: the linear sum, scaled by the leg code, then the CTLE's limit.
    """
    link = side.link
    shape = link.pulse(boost)
    if instants_s is None:
        instants_s = [link.centre(boost)[0]]
    bits = prbs7(PRBS7_PERIOD)
    symbols = 2.0 * bits - 1
    windows = symbols[(np.arange(PRBS7_PERIOD)[:, None] - shape.lags[None, :]) % PRBS7_PERIOD]
    linear = shape.rows(np.asarray(instants_s, dtype=float)) @ windows.T
    levels = link.slicer_level(linear * link.termination_scale(term))
    previous = np.roll(bits, 1)
    return {(p, c): levels[:, (previous == p) & (bits == c)].ravel() for p in (0, 1) for c in (0, 1)}


def monitor_points(side, tap, h1sign, trim=16, mon_range=0):
    return np.array([side.switching_points(Pins(tap=tap, mon_code=code, h1sign=h1sign, mon_range=mon_range,
                                                trims=dict(ep=16, en=16, op=16, on=16, mon=trim)))["mon"]
                     for code in range(128)])


def scan_edges(side, boost, tap, term, zero, slack_codes=3, mon_range=0):
    """Window of monitor codes in which each scan edge must fall, from the model's eye.

    The outer end is the edge of the noise-free eye at the model's sampling instant plus
    slack_codes, since a short count can miss the rarest patterns for a code or two. The inner end
    is the edge of the eye closed by three sigma of jitter either side and moved in by four sigma
    of the slicer's noise and its hysteresis band. Returns {side: (inner, outer, beyond)}, inner and
    outer as codes in scan order, where beyond says that the noise-free edge lies past the
    monitor's range, so the outer end is the bound and the scan must flag the edge as not found.
    Codes and zero are those of the monitor range mon_range.
    """
    link = side.link
    figures = side.figures
    centre = link.centre(boost)[0]
    spread = 3 * figures.jitter_rms_s if side.jitter and link.fixed is None else 0.0
    ideal = class_levels(side, boost, term)
    jittered = class_levels(side, boost, term, np.linspace(centre - spread, centre + spread, 13))
    noise = link.noise_rms(boost) if side.noise else 0.0
    band = figures.hysteresis_v / 2 + figures.resolve_v
    windows = {}
    for name in EDGE_SIDES:
        previous = 1 if name.startswith("one") else 0
        upper = name.endswith("upper")
        points = monitor_points(side, tap, previous, mon_range=mon_range)
        step = abs(points[-1] - points[0]) / 127
        inward = math.ceil((4 * noise + band) / step)

        def edge(levels):
            # first code from zero outward at which the monitor disagrees with some data bit
            if upper:
                worst = levels[(previous, 1)].min()
                codes = [code for code in range(zero, 128) if points[code] >= worst]
            else:
                worst = levels[(previous, 0)].max()
                codes = [code for code in range(zero, -1, -1) if points[code] <= worst]
            return codes[0] if codes else None

        outer, inner = edge(ideal), edge(jittered)
        bound = 127 if upper else 0
        beyond = outer is None
        outer = bound if beyond else outer
        inner = bound if inner is None else inner
        if upper:
            windows[name] = (max(zero, inner - inward), min(127, outer + slack_codes), beyond)
        else:
            windows[name] = (min(zero, inner + inward), max(0, outer - slack_codes), beyond)
    return windows


def edge_agrees(code, not_found, window):
    """Whether a scan edge read back agrees with the model's window for it.

    A found edge must lie in the window. An edge flagged not found must read as the bound, and is
    right only where the window reaches the bound.
    """
    inner, outer, _ = window
    bound = 127 if outer >= inner else 0
    if not_found:
        return code == bound and in_window(bound, window)
    return in_window(code, window)


def in_window(code, window):
    inner, outer = window[:2]
    return min(inner, outer) <= code <= max(inner, outer)


def data_margin(figures, edges, zero, tap, mon_range):
    """Sides of a scan's four edges from the data thresholds, and the worse one, in volts.

    The monitor's threshold at a code is its table plus the tap's h1 times the range's copy scale
    (about 1 at x1 and 2 at x2), and the data slicers' thresholds are +h1 after a 1 and -h1 after
    a 0. Each side is measured from the data threshold of its class, with the monitor's table
    taken relative to its zero code, so an x2 scan with a tap reads the same eye as an x1 scan.
    """
    if mon_range not in (0, 1) or isinstance(mon_range, bool):
        raise ValueError(f"mon_range must be 0 or 1, got {mon_range!r}")
    table = figures.monitor_tables(mon_range)[0]
    zero = _code(zero, 128, "zero")
    h1 = figures.tap_h1_v[_code(tap, 32, "tap")]
    sides = {}
    for name in EDGE_SIDES:
        if name not in edges:
            raise ValueError(f"the scan lacks its {name} edge")
        code = _code(edges[name], 128, name)
        previous = 1 if name.startswith("one") else 0
        monitor = figures.monitor_threshold(code, tap, previous, mon_range) - table[zero]
        threshold = h1 if previous else -h1
        sides[name] = float(monitor - threshold if name.endswith("upper") else threshold - monitor)
    worst = min(sides, key=sides.get)
    return {"margin_v": sides[worst], "worst": worst, "sides": sides}


def _code(value, count, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < count:
        raise ValueError(f"{name} must be a code 0 to {count - 1}, got {value!r}")
    return int(value)
