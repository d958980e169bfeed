"""Block runs at the corner that give the link model its parameters."""
import json
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.corner import BenchError, ngspice  # noqa: E402
from model.channel import CHANNEL_LENGTHS_M  # noqa: E402

UI = 500e-12
CODES = 32
MON_CODES = 128
MON_ZERO = 64
TRIM_ZERO = 16
BOOST_CODES = 8
CTLE_BOOST = 4
BOARD_CAPACITANCE = 100e-9
FAR_END_OHM = 50.0
# The front's record (1 / AC_STEP, 160 ns) must hold the long-reach channel's 13 ns delay and its
# skin-effect tail. A 40 ns record folded that tail back onto the pulse and read the margin at
# 2 m about 2 mV high. Above 5 GHz the front lies 35 dB or more below its peak.
AC_STEP = 6.25e6
AC_POINTS = 800

# The operating points of the DACs, the front end and (at ss) the CTLE fall back to gmin stepping
# every time. We skip the plain Newton attempt before it, which gives the same results faster.
NOOPITER = ".options noopiter"

# The DAC servos' operating points converge in fewer iterations when gmin steps down by 1.5
# at a time than by the default 10.
GMIN_FACTOR = 1.5

DAC_HOLD = 1e-6         # each code is held this long in the DAC sweep and read at the end
DAC_EDGE = 1e-9
DAC_SETTLED = 2e-6      # most a DAC output may still move over the last quarter of a hold

# noise figures are the specification's, not measured here
NOISE = {"input_rms_v": 0.002, "jitter_rms_s": 10e-12}

SLICERS = ["ep", "en", "op", "on", "mon"]


def bits_of(code, width):
    return [(code >> k) & 1 for k in range(width)]


def parse_rows(text, tag, count, width):
    """Rows echoed as 'TAG index value ...', exactly count of them with width values each."""
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != width + 2:
            raise BenchError(f"{tag}: unreadable line {line!r}")
        try:
            index = int(fields[1])
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise BenchError(f"{tag}: unreadable line {line!r}") from None
        if not all(np.isfinite(values)):
            raise BenchError(f"{tag}: non-finite value in {line!r}")
        rows[index] = values
    if sorted(rows) != list(range(count)):
        raise BenchError(f"{tag}: {len(rows)} of {count} rows")
    return np.array([rows[index] for index in range(count)])


def pin_sources(corner, pins):
    """Static logic levels behind a driver's 100 ohm, one source a pin."""
    lines = []
    for pin, bit in pins.items():
        lines.append(f"v_{pin} {pin}_drv 0 {corner.level(bit)}")
        lines.append(f"r_{pin} {pin}_drv {pin} 100")
    return lines


def pin_levels(corner, pins):
    return {f"v_{pin}": corner.level(bit) for pin, bit in pins.items()}


def code_pins(prefix, code, width):
    return {f"{prefix}{k}": bit for k, bit in enumerate(bits_of(code, width))}


def op_sweep(corner, name, circuit, rows, probes, options=()):
    """One operating point for each row (source name to DC value), echoing the probes.

    Only the sources that change are altered between rows.
    """
    control = [*options, ".control", "set num_threads=1"]
    previous = {}
    for index, row in enumerate(rows):
        for source, value in row.items():
            if previous.get(source) != value:
                control.append(f"alter {source} dc = {value:.9g}")
                previous[source] = value
        control.append("op")
        for number, probe in enumerate(probes):
            control.append(f"let probe{number} = {probe}")
        control.append(f"echo \"{name} {index} " + " ".join(f"$&probe{k}" for k in range(len(probes))) + "\"")
        control.append("destroy all")
    control.append(".endc")
    text = ngspice(corner.deck(name, "\n".join(circuit + control)))
    return parse_rows(text, name, len(rows), len(probes))


# termination, replica, reference and centre tap

def replica_ohm(rcal, vdd, rpin):
    """Replica resistance from RCAL's voltage and the pin resistor's current."""
    rcal = np.asarray(rcal, dtype=float)
    if not (np.all(np.isfinite(rcal)) and np.all(rcal > 0) and np.all(rcal < vdd)) or not rpin > 0:
        raise BenchError("RCAL must lie between the rails and the pin resistor must be positive")
    return (vdd - rcal) * rpin / rcal


def centre_tap_tau(source_ohm, rdiff_ohm):
    """Time constant of the centre tap charging both board capacitors through the legs and the far end."""
    if not (source_ohm > 0 and rdiff_ohm > 0):
        raise BenchError(f"centre tap source {source_ohm} ohm or leg {rdiff_ohm} ohm is not positive")
    return (source_ohm + rdiff_ohm / 4 + FAR_END_OHM / 2) * 2 * BOARD_CAPACITANCE


def termination(corner):
    """Replica and leg resistance at every code, the reference, and the centre tap's level and source resistance."""
    circuit = [
        f"v_vdd_term vdd_term 0 {corner.vdd}",
        f"v_vdd_pad vdd_pad 0 {corner.vdd}",
        "vss vss 0 0",
        # replica on the RCAL pad, pin resistor, reference and the comparator that reads both
        "xreplica vdd_term rcal c0 c1 c2 c3 c4 cal_en vss term_replica",
        "xpadcal rcal vdd_pad vss rx_pad",
        f"rpin rcal 0 {corner.rpin}",
        "xref vref cal_en vdd_term vss cal_ref",
        "xcmp rcal vref cmp_swap cmp_clk cmp_q vdd_term vss cal_cmp",
        "cw_rcal rcal vss 20f",
        "cw_vref vref vss 5f",
        "cw_cmp_q cmp_q vss 5f",
        # legs on their pads with the centre tap, 20 mV across them from a floating source
        "xpadp rxp vdd_pad vss rx_pad",
        "xpadn rxn vdd_pad vss rx_pad",
        "xterm rxp rxn vcm c0 c1 c2 c3 c4 vdd_term vss rx_term",
        "xvcm vcm en vdd_term vss rx_vcm",
        "cw_vcm vcm vss 10f",
        "vdiff rxp rxn dc 0.02",
        "itest vss vcm dc 0",
    ]
    pins = dict(cal_en=1, en=1, cmp_swap=0, cmp_clk=0, **code_pins("c", 0, 5))
    circuit += pin_sources(corner, pins)
    rows = [dict(pin_levels(corner, code_pins("c", code, 5)), itest=0.0) for code in range(CODES)]

    # centre tap's source resistance from 1 uA pushed into it at the last code
    rows.append(dict(rows[-1], itest=1e-6))
    probes = ["v(rcal)", "v(vref)", "-i(vdiff)", "v(vcm)"]
    table = op_sweep(corner, "termination", circuit, rows, probes)
    vcm_loaded = table[-1, 3]
    table = table[:CODES]
    rcal, vref, current, vcm = table.T
    if np.any(current <= 0):
        raise BenchError("termination sweep: the legs carry no current")
    replica = replica_ohm(rcal, corner.vdd, corner.rpin)
    rdiff = 0.02 / current
    balance = int(np.argmin(np.abs(rcal - vref)))
    source_ohm = (vcm_loaded - vcm[-1]) / 1e-6
    return dict(replica=replica, rdiff=rdiff, vref=float(vref[balance]), vcm=float(vcm[balance]),
                vcm_source_ohm=float(source_ohm), balance=balance, rcal=rcal)


# threshold DACs

def bias_lines(corner):
    return [f"v_vdd_iref vdd_iref 0 {corner.vdd}",
            "iref vdd_iref iref 100u",
            "riref vdd_iref iref 10meg",
            "xbias iref en ib_ctle ib_tap ib_mon ib_sl0 ib_sl1 ib_sl2 ib_sl3 ib_sl4 vdd_dac vss bias",
            *[f"cw_{node} {node} vss 5f" for node in ("iref", "ib_ctle", "ib_tap", "ib_mon", "ib_sl0", "ib_sl1",
                                                    "ib_sl2", "ib_sl3", "ib_sl4")]]


def slicer_loads():
    """The five slicers as the lane wires them, clocks low, on the CTLE output nets."""
    lines = []
    pairs = [("thp", "thn"), ("thn", "thp"), ("thp", "thn"), ("thn", "thp"), ("mthp", "mthn")]
    clocks = ["ck0", "ck0", "ck180", "ck180", "ck0"]
    for index, (slicer, (p, n), clock) in enumerate(zip(SLICERS, pairs, clocks)):
        trims = " ".join(f"tr{slicer}{k}" for k in range(5))
        lines.append(f"xs{slicer} outp outn {p} {n} {clock} {trims} ib_sl{index} q{slicer} qb{slicer} "
                     f"vdd_slicer vss slicer")
        lines.append(f"cw_q{slicer} q{slicer} vss 3f")
    return lines


def ctle_reference(corner):
    """The CTLE's common-mode reference and output common mode in mission, inputs at the centre tap."""
    pins = dict(en=1, cal=0, **code_pins("boost", CTLE_BOOST, 3))
    circuit = [
        f"v_vdd_ctle vdd_ctle 0 {corner.vdd}",
        f"v_vdd_dac vdd_dac 0 {corner.vdd}",
        "vss vss 0 0",
        *bias_lines(corner),
        *[f"rload_{node} {node} vss 1g" for node in ("ib_tap", "ib_mon", "ib_sl0", "ib_sl1", "ib_sl2", "ib_sl3",
                                                      "ib_sl4")],
        f"v_vcm vcm 0 {corner.vdd / 2}",
        "xctle vcm vcm vcm cal outp outn boost0 boost1 boost2 ib_ctle en cmref vdd_ctle vss ctle",
        "cw_outp outp vss 15f", "cw_outn outn vss 15f", "cw_cmref cmref vss 10f",
        *pin_sources(corner, pins),
    ]
    (reference, common), = op_sweep(corner, "ctle_reference", circuit, [{}], ["v(cmref)", "(v(outp) + v(outn)) / 2"],
                                    options=[NOOPITER])
    return float(reference), float(common)


def hold_values(time, columns, count, hold, settled=DAC_SETTLED):
    """Each column's value at the end of each of count holds of the given length, from a transient
    that starts the first at 0. Every value must have moved less than settled over the last quarter
    of its hold."""
    time = np.asarray(time, dtype=float)
    columns = np.asarray(columns, dtype=float)
    if time.ndim != 1 or columns.ndim != 2 or columns.shape[0] != time.size or time.size < 2:
        raise BenchError("held sweep: one row of values is needed at every time point")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(columns))) or np.any(np.diff(time) <= 0):
        raise BenchError("held sweep: times must be finite and rising, and values finite")
    ends = hold * np.arange(1, count + 1)
    if time[0] > 0 or time[-1] < ends[-1] * (1 - 1e-9):
        raise BenchError(f"held sweep: the run covers {time[0]:.3g} to {time[-1]:.3g} s, not {count} holds")
    values = np.column_stack([np.interp(ends, time, column) for column in columns.T])
    earlier = np.column_stack([np.interp(ends - hold / 4, time, column) for column in columns.T])
    drift = np.abs(values - earlier)
    if np.any(drift > settled):
        row, column = np.unravel_index(np.argmax(drift), drift.shape)
        raise BenchError(f"held sweep: row {row} probe {column} still moves {drift[row, column] * 1e6:.1f} uV "
                         f"at the end of its hold")
    return values


def held_sweep(corner, name, circuit, pins, saved, probes, options=()):
    """Rows of pin bits (pins maps each pin to its bit in every row), each held for DAC_HOLD in one
    transient behind a driver's 100 ohm, and the probes at the end of every hold.

    The DACs' servos leave Newton unable to go from one operating point to the next, so a DC sweep
    falls back to gmin stepping at every point. The transient carries the solution from code to code.
    """
    count = len(next(iter(pins.values())))
    lines = list(circuit)
    for pin, bits in pins.items():
        if len(bits) != count:
            raise BenchError(f"held sweep: pin {pin} has {len(bits)} rows, not {count}")
        points = [(0.0, corner.level(bits[0]))]
        for row in range(1, count):
            moment = row * DAC_HOLD
            points += [(moment, corner.level(bits[row - 1])), (moment + DAC_EDGE, corner.level(bits[row]))]
        lines += [f"v_{pin} {pin}_drv 0 {pwl(points)}", f"r_{pin} {pin}_drv {pin} 100"]
    results = corner.folder / f"{name}.txt"
    lines += [
        *options,
        ".options method=gear",
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({node})" for node in saved),
        f"tran {DAC_HOLD / 20:.4g} {count * DAC_HOLD:.6g} 0 {DAC_HOLD / 5:.4g}",
        *[f"let probe{k} = {probe}" for k, probe in enumerate(probes)],
        "set wr_singlescale",
        f"wrdata {results} " + " ".join(f"probe{k}" for k in range(len(probes))),
        ".endc",
    ]
    ngspice(corner.deck(name, "\n".join(lines)))
    try:
        table = read_table(results, 1 + len(probes))
    except ValueError:
        raise BenchError(f"{results.name} is not a table of numbers") from None
    return hold_values(table[:, 0], table[:, 1:], count, DAC_HOLD)


def dacs(corner, reference):
    """v(thp) - v(thn) of the tap DAC at every code, of the monitor DAC at every code with tap 0 in
    both ranges, and the monitor's h1 copy at tap 31 in both ranges. The DACs' servos take the CTLE's
    reference as a source, since their gates draw no current from it."""
    circuit = [
        f"v_vdd_dac vdd_dac 0 {corner.vdd}",
        "vss vss 0 0",
        *bias_lines(corner),
        f"v_cmref cmref 0 {reference}",
        "xtap tap0 tap1 tap2 tap3 tap4 ib_tap cmref thp thn vdd_dac vss tap_dac",
        "xmondac mon0 mon1 mon2 mon3 mon4 mon5 mon6 tap0 tap1 tap2 tap3 tap4 h1sign mon_range ib_mon cmref "
        "mthp mthn vdd_dac vss mon_dac",
        "cw_thp thp vss 30f", "cw_thn thn vss 30f", "cw_mthp mthp vss 20f", "cw_mthn mthn vss 20f",
        # The slicers' threshold gates draw no DC current and cost a second an operating point,
        # so the DACs see their route here and the slicers only in the threshold, front and lane runs.
        *[f"rload_{node} {node} vss 1g" for node in ("ib_ctle", "ib_sl0", "ib_sl1", "ib_sl2", "ib_sl3", "ib_sl4")],
        *pin_sources(corner, dict(en=1)),
    ]
    rows = []
    for code in range(CODES):
        rows.append(dict(h1sign=1, mon_range=0, **code_pins("tap", code, 5), **code_pins("mon", MON_ZERO, 7)))
    for scale in (0, 1):
        for code in range(MON_CODES):
            rows.append(dict(h1sign=1, mon_range=scale, **code_pins("tap", 0, 5), **code_pins("mon", code, 7)))
    for scale in (0, 1):
        for sign in (1, 0):
            rows.append(dict(h1sign=sign, mon_range=scale, **code_pins("tap", CODES - 1, 5),
                             **code_pins("mon", MON_ZERO, 7)))
    pins = {pin: [row[pin] for row in rows] for pin in rows[0]}
    table = held_sweep(corner, "dacs", circuit, pins, ["thp", "thn", "mthp", "mthn"],
                       ["v(thp) - v(thn)", "v(mthp) - v(mthn)", "(v(thp) + v(thn)) / 2"],
                       options=[NOOPITER, f".options gminfactor={GMIN_FACTOR}"])
    h1 = table[:CODES, 0]
    threshold = table[CODES:CODES + MON_CODES, 1]
    threshold_x2 = table[CODES + MON_CODES:CODES + 2 * MON_CODES, 1]
    plus, minus, plus_x2, minus_x2 = table[CODES + 2 * MON_CODES:, 1]
    full = h1[CODES - 1]
    if not full > 0:
        raise BenchError(f"tap DAC gives {full * 1e3:.2f} mV at code 31")
    scale = [(plus - threshold[MON_ZERO]) / full, (threshold[MON_ZERO] - minus) / full]
    scale_x2 = [(plus_x2 - threshold_x2[MON_ZERO]) / full, (threshold_x2[MON_ZERO] - minus_x2) / full]
    return dict(h1=h1, threshold=threshold, threshold_x2=threshold_x2, scale=scale, scale_x2=scale_x2,
                common_mode=float(table[0, 2]))


# thresholds at the slicer input

SKIP_V = 0.008              # DAC values under this are left out of the fit and the errors
TAP_ANCHORS = [2, 16, 31]
MONITOR_ANCHORS = [0, 48, 80, 127]
THRESHOLD_FLOOR = 0.2e-3    # the search's least step, the dither across the slicer's memory
# The slicers clock for this long at the DAC's value before the search starts, as in the threshold
# bench. Their first evaluations pull the tap DAC's common mode down by about 10 mV at ss, and its
# servo takes tens of ns to bring it back.
THRESHOLD_SETTLE = 20e-9
THRESHOLD_START = 1e-9 + THRESHOLD_SETTLE
THRESHOLD_AVERAGE = (THRESHOLD_START + 7.4e-9, THRESHOLD_START + 14.4e-9)
THRESHOLD_MAX_STEP = 10e-12
THRESHOLD_PROBE = 0.005     # A/V of the probe that measures the input network's gain


def slicer_zero(values, points, skip=SKIP_V):
    """Intercept of the least-squares quadratic through switching points against DAC values, over
    the values at skip or more: the slicer's own offset, which the model applies separately. A
    straight line would put the curvature of a one-sided range into the intercept."""
    values = np.asarray(values, dtype=float)
    points = np.asarray(points, dtype=float)
    if values.ndim != 1 or values.shape != points.shape or not (np.all(np.isfinite(values))
                                                                 and np.all(np.isfinite(points))):
        raise BenchError("one finite switching point is needed for each DAC value")
    used = np.abs(values) >= skip
    distinct = np.unique(values[used]).size
    if distinct < 2:
        raise BenchError(f"fewer than two distinct DAC values at {skip * 1e3:g} mV or more")
    coefficients = np.polyfit(values[used], points[used], min(2, distinct - 1))
    if not coefficients[-2] > 0:
        raise BenchError(f"switching points fall with the DAC value (slope {coefficients[-2]:.3f})")
    return float(coefficients[-1])


def threshold_ratios(values, points, skip=SKIP_V):
    """Switching point over the DAC's value at each code, with the slicer's own offset taken off.
    Codes under skip come back as NaN."""
    values = np.asarray(values, dtype=float)
    zero = slicer_zero(values, points, skip)
    ratios = np.full(values.shape, np.nan)
    used = np.abs(values) >= skip
    ratios[used] = (np.asarray(points, dtype=float)[used] - zero) / values[used]
    return ratios, zero


def threshold_table(values, anchor_values, anchor_ratios):
    """Threshold at the slicer for every DAC value, the ratio interpolated between the anchors'
    values and held beyond them."""
    values = np.asarray(values, dtype=float)
    anchor_values = np.asarray(anchor_values, dtype=float)
    anchor_ratios = np.asarray(anchor_ratios, dtype=float)
    if anchor_values.ndim != 1 or anchor_values.shape != anchor_ratios.shape or anchor_values.size < 1:
        raise BenchError("one ratio is needed for each anchor")
    if not (np.all(np.isfinite(anchor_values)) and np.all(np.isfinite(anchor_ratios)) and np.all(np.isfinite(values))):
        raise BenchError("threshold anchors or DAC values are not finite")
    if np.any(anchor_ratios <= 0):
        raise BenchError("a threshold ratio is not positive")
    order = np.argsort(anchor_values)
    ratio = np.interp(values, anchor_values[order], anchor_ratios[order])
    return ratio * values


def threshold_searches(corner, reference, common_mode, cases):
    """Switching points of E+ on the tap DAC and of the monitor slicer on the monitor DAC, searched
    in the circuit as the threshold bench does. cases are (tap code, monitor code, monitor range).
    Returns each case's DAC values and switching points at the slicer pins."""
    lines = [
        f"v_vdd vdd 0 {corner.vdd}",
        "vss vss 0 0",
        *[f"iib{name} vdd {name} 20u" for name in ("ibt", "ibm", "ibs0", "ibs1", "ibs2", "ibs3", "ibs4")],
        f"v_cmref cmref 0 {reference}",
        f"v_ccm ccm 0 {common_mode}",
        *[f"v_{pin} {pin} 0 0" for pin in [*(f"tap{k}" for k in range(5)), *(f"mon{k}" for k in range(7)), "range"]],
        "v_zero zero 0 0",
        f"v_sign h1sign 0 {corner.vdd}",
        "xtap tap0 tap1 tap2 tap3 tap4 ibt cmref thp thn vdd vss tap_dac",
        "xmon mon0 mon1 mon2 mon3 mon4 mon5 mon6 zero zero zero zero zero h1sign range ibm cmref mthp mthn vdd vss "
        "mon_dac",
        "cw_thp thp vss 30f", "cw_thn thn vss 30f", "cw_mthp mthp vss 20f", "cw_mthn mthn vss 20f",
        f"vck0 cks0 0 pulse(0 {corner.vdd} 0.45n 50p 50p 450p 1n)",
        f"vck180 cks180 0 pulse(0 {corner.vdd} 0.95n 50p 50p 450p 1n)",
        "rck0 cks0 ck0 50", "rck180 cks180 ck180 50",
        f"vtrim4 trimhi 0 {corner.vdd}",
        f"vgate gate 0 pulse(0 1 {THRESHOLD_START:.4g} 20p 20p 300p 1n)",
        "vdxt dxt 0 1m", "vdxm dxm 0 1m",
    ]
    for group, decision in (("t", "qep"), ("m", "qmon")):
        lines += [
            f"bacc{group} 0 acc{group} i = 3.125e-3*v(gate)*max(v(dx{group})"
            f"*exp(-max(time-{THRESHOLD_START:.4g}, 0)*0.693147e9), {THRESHOLD_FLOOR})"
            f"*(v({decision}) > 0.5*v(vdd) ? -1 : 1)",
            f"cacc{group} acc{group} 0 1p", f"racc{group} acc{group} 0 1t",
            f"xrlp{group} ccm inp{group} 0 sky130_fd_pr__res_high_po w=2.85 l=6.18",
            f"xrln{group} ccm inn{group} 0 sky130_fd_pr__res_high_po w=2.85 l=6.18",
            f"xrsh{group} inp{group} inn{group} 0 sky130_fd_pr__res_high_po w=2.85 l=8.9",
            # the CTLE's own output capacitance near the kick, as in the threshold bench
            f"cdp{group} inp{group} 0 65f", f"cdn{group} inn{group} 0 65f",
            f"cw_inp{group} inp{group} 0 15f", f"cw_inn{group} inn{group} 0 15f",
            # The search level is gain x (start + accumulator), driven as a fixed current and a
            # transconductance. A behavioural source that multiplied the two node voltages needed
            # 20 to 30 Newton iterations a time point.
            f"ix{group} inn{group} inp{group} dc 0",
            f"g{group} inn{group} inp{group} acc{group} 0 {THRESHOLD_PROBE}",
        ]
    lines += [
        "xsep inpt innt thp thn ck0 0 0 0 0 trimhi ibs0 qep qbep vdd vss slicer",
        "xsen inpt innt thn thp ck0 0 0 0 0 trimhi ibs1 qen qben vdd vss slicer",
        "xsop inpt innt thp thn ck180 0 0 0 0 trimhi ibs2 qop qbop vdd vss slicer",
        "xson inpt innt thn thp ck180 0 0 0 0 trimhi ibs3 qon qbon vdd vss slicer",
        "xsmon inpm innm mthp mthn ck0 0 0 0 0 trimhi ibs4 qmon qbmon vdd vss slicer",
        *[f"cw_{q} {q} 0 8f" for q in ("qep", "qen", "qop", "qon", "qmon")],
        f".options noopiter klu method=gear gminfactor={GMIN_FACTOR}",
        ".control",
        "set num_threads=1",
        "save v(thp) v(thn) v(mthp) v(mthn) v(inpt) v(innt) v(inpm) v(innm) v(acct) v(accm)",
        *[f"let {name} = 0" for name in ("dt", "dm", "offt", "offm", "gaint", "gainm", "et", "em")],
    ]
    start, stop = THRESHOLD_AVERAGE
    for index, (tap, monitor, scale) in enumerate(cases):
        levels = {f"v_tap{k}": corner.level(bit) for k, bit in enumerate(bits_of(tap, 5))}
        levels.update({f"v_mon{k}": corner.level(bit) for k, bit in enumerate(bits_of(monitor, 7))})
        levels["v_range"] = corner.level(scale)
        lines += [f"alter {source} dc = {value}" for source, value in levels.items()]
        lines += [
            "alter ixt dc = 0", "alter ixm dc = 0",
            "op",
            "let const.dt = v(thp) - v(thn)", "let const.dm = v(mthp) - v(mthn)",
            "let const.offt = v(inpt) - v(innt)", "let const.offm = v(inpm) - v(innm)",
            "setplot const",
        ]
        # The input networks are linear and the slicer gates draw no current, so the probe's gain
        # is the same for every case and is measured once.
        if index == 0:
            lines += [
                f"let ixt = {THRESHOLD_PROBE}*dt", f"let ixm = {THRESHOLD_PROBE}*dm",
                "alter ixt dc = $&ixt", "alter ixm dc = $&ixm",
                "op",
                f"let const.gaint = {THRESHOLD_PROBE}*const.dt/(v(inpt) - v(innt) - const.offt)",
                f"let const.gainm = {THRESHOLD_PROBE}*const.dm/(v(inpm) - v(innm) - const.offm)",
                "setplot const",
                "alter gt gain = $&gaint", "alter gm gain = $&gainm",
            ]
        lines += [
            "let ixt = gaint*dt", "let ixm = gainm*dm",
            "let wt = 0.06*abs(dt) + 0.004", "let wm = 0.06*abs(dm) + 0.004",
            "alter ixt dc = $&ixt", "alter ixm dc = $&ixm", "alter vdxt dc = $&wt", "alter vdxm dc = $&wm",
            f"tran 5p {stop:.4g} 0 {THRESHOLD_MAX_STEP:.3g}",
            f"meas tran mt avg v(acct) from={start:.4g} to={stop:.4g}",
            f"meas tran mm avg v(accm) from={start:.4g} to={stop:.4g}",
            "let const.et = mt", "let const.em = mm",
            "setplot const",
            "let swt = offt + dt + et", "let swm = offm + dm + em",
            f"echo \"thresholds {index} $&dt $&swt $&wt $&et $&dm $&swm $&wm $&em\"",
            "destroy all",
        ]
    lines.append(".endc")
    text = ngspice(corner.deck("thresholds", "\n".join(lines)))
    table = parse_rows(text, "thresholds", len(cases), 8)
    # the search reaches 1.78 times its first step either way
    if np.any(np.abs(table[:, 3]) > 1.7 * table[:, 2]) or np.any(np.abs(table[:, 7]) > 1.7 * table[:, 6]):
        raise BenchError("threshold search: a switching point lies outside its bracket")
    return table[:, [0, 1]], table[:, [4, 5]]


def thresholds(corner, dac_result, reference, common_mode):
    """Tap and monitor thresholds at the slicer, in both monitor ranges, from searches at a few
    anchor codes and the DACs' values at every code."""
    monitor_cases = [(code, scale) for scale in (0, 1) for code in MONITOR_ANCHORS]
    count = max(len(TAP_ANCHORS), len(monitor_cases))
    cases = [(TAP_ANCHORS[k % len(TAP_ANCHORS)], *monitor_cases[k % len(monitor_cases)]) for k in range(count)]
    tap_pairs, monitor_pairs = threshold_searches(corner, reference, common_mode, cases)
    tap_values, tap_points = tap_pairs[:len(TAP_ANCHORS)].T
    tap_ratios, tap_zero = threshold_ratios(tap_values, tap_points)
    used = np.isfinite(tap_ratios)
    result = dict(h1=threshold_table(dac_result["h1"], tap_values[used], tap_ratios[used]),
                  tap_ratio=[float(ratio) if np.isfinite(ratio) else None for ratio in tap_ratios], tap_zero=tap_zero)
    for scale, key in ((0, "threshold"), (1, "threshold_x2")):
        chosen = [index for index, (_, rng) in enumerate(monitor_cases) if rng == scale]
        values, points = monitor_pairs[chosen].T
        ratios, zero = threshold_ratios(values, points)
        used = np.isfinite(ratios)
        result[key] = threshold_table(dac_result[key], values[used], ratios[used])
        result[f"{key}_ratio"] = [float(ratio) if np.isfinite(ratio) else None for ratio in ratios]
        result[f"{key}_zero"] = zero
    return result


# front end: channel, board capacitors, pads, termination and CTLE into the slicers

FRONT_PORTS = ("rxp rxn rcal iref term0 term1 term2 term3 term4 boost0 boost1 boost2 "
               "tap0 tap1 tap2 tap3 tap4 mon0 mon1 mon2 mon3 mon4 mon5 mon6 h1sign mon_range "
               "cal en cal_en cmp_swap cmp_clk cmp_q outp outn thp thn mthp mthn "
               "ib_sl0 ib_sl1 ib_sl2 ib_sl3 ib_sl4 vdd_pad vdd_term vdd_ctle vdd_dac vss")

FRONT_SUPPLIES = ["vdd_pad", "vdd_term", "vdd_ctle", "vdd_dac", "vdd_slicer"]


def channel(corner, name="spec"):
    path = corner.folder / ("channel.spice" if name == "spec" else f"channel_{name}.spice")
    subprocess.run([sys.executable, str(ROOT / "lane" / "make_channel.py"), str(path), "--channel", name],
                   check=True, capture_output=True, text=True)
    return path


def on_channel(corner, params, name):
    """The block figures with the front response measured again through another of the lane's
    channels, at the termination code the first was taken at. Every other figure is the block's own."""
    other = json.loads(json.dumps(params))
    other["front"] = front_response(corner, params["front"]["term_code"], channel(corner, name), f"front_{name}")
    other["channel"] = {"name": name, "length_m": CHANNEL_LENGTHS_M[name]}
    return other


def front_pins(term, boost):
    pins = dict(en=1, cal=0, cal_en=0, cmp_swap=0, cmp_clk=0, h1sign=1, mon_range=0, ck0=0, ck180=0)
    pins.update(code_pins("term", term, 5))
    pins.update(code_pins("boost", boost, 3))
    pins.update(code_pins("tap", 0, 5))
    pins.update(code_pins("mon", MON_ZERO, 7))
    for slicer in SLICERS:
        pins.update(code_pins(f"tr{slicer}", TRIM_ZERO, 5))
    return pins


def front_common(corner, pins):
    return [*[f"v_{net} {net} 0 {corner.vdd}" for net in FRONT_SUPPLIES],
            "vss vss 0 0",
            f"v_vdd_iref vdd_iref 0 {corner.vdd}",
            "iref vdd_iref iref 100u",
            "riref vdd_iref iref 10meg",
            f"rpin rcal 0 {corner.rpin}",
            *pin_sources(corner, pins),
            f"xfront {FRONT_PORTS} rx_front",
            *slicer_loads()]


def ac_columns(path, count):
    """Complex columns of a wrdata file of real and imaginary parts on the AC grid."""
    if not path.is_file():
        raise BenchError(f"no AC result {path.name}")
    table = np.loadtxt(path, ndmin=2)
    if table.shape != (AC_POINTS, 1 + 2 * count) or not np.all(np.isfinite(table)):
        raise BenchError(f"AC result {path.name} has shape {table.shape} or non-finite values")
    if not np.allclose(table[:, 0], AC_STEP * np.arange(1, AC_POINTS + 1), rtol=1e-6):
        raise BenchError(f"AC result {path.name} is not on the uniform grid from one step")
    return table[:, 0], [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(count)]


def front_response(corner, term, channel_path, name="front"):
    """Differential response from the far end's sources to the CTLE output at every boost code.

    AC runs with the slicers' clocks held low, so they sit in reset. name keeps a second channel's
    deck and results beside the first's.
    """
    results = corner.folder / name
    body = "\n".join([
        *front_common(corner, front_pins(term, 0)),
        "vtxp txp_src 0 dc 0 ac 0.5", "rtxp txp_src txp 50",
        "vtxn txn_src 0 dc 0 ac 0.5 180", "rtxn txn_src txn 50",
        "xchannel txp txn chp chn 0 channel",
        "cboardp chp rxp 100n", "cboardn chn rxn 100n",
        NOOPITER,
        # KLU solves the channel ladder's AC points faster, with the same response
        ".options klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        *[line for code in range(BOOST_CODES) for line in [
            *[f"alter v_boost{k} dc = {corner.level(bit)}" for k, bit in enumerate(bits_of(code, 3))],
            f"ac lin {AC_POINTS} {AC_STEP} {AC_POINTS * AC_STEP}",
            "let response = v(outp) - v(outn)",
            f"wrdata {results}_{code} real(response) imag(response)",
            "destroy all"]],
        ".endc"])
    ngspice(corner.deck(name, body, [channel_path, ROOT / "lane" / "rx_lane.spice"]))
    boost = {}
    for code in range(BOOST_CODES):
        frequency, (response,) = ac_columns(Path(f"{results}_{code}"), 1)
        boost[str(code)] = {"re": response.real.tolist(), "im": response.imag.tolist()}
    return dict(frequency_hz=frequency.tolist(), boost=boost, term_code=term)


# slicer and its load, clocked through clk_buf as in the lane

CLOCK_PERIOD = 2 * UI
CLOCK_EDGE = 50e-12
CLOCK_START = 1e-9
INPUT_CHANGE = 0.6          # input and trim move at this fraction of the cycle, in the reset phase
INPUT_EDGE = 40e-12
CTLE_OUTPUT_OHM = 400       # the CTLE's load resistors drive the slicer inputs
WARMUP = 2                  # cycles before the first test, while clk_buf starts


def clock_tree(corner, ck0_load, ck180_load):
    """Bench clocks into clk_buf. The clock loads that are not simulated as cells are lumped into
    capacitors, sized to the clock tree's budget of 160 fF on ck0 and 125 fF on ck180."""
    width = UI - CLOCK_EDGE
    return [
        f"vck0 ck0_src 0 pulse(0 {corner.vdd} {CLOCK_START} {CLOCK_EDGE} {CLOCK_EDGE} {width} {CLOCK_PERIOD})",
        "rck0 ck0_src ckin0 50",
        f"vck180 ck180_src 0 pulse(0 {corner.vdd} {CLOCK_START + UI} {CLOCK_EDGE} {CLOCK_EDGE} {width} "
        f"{CLOCK_PERIOD})",
        "rck180 ck180_src ckin180 50",
        "xclk ckin0 ckin180 ck0 ck180 vdd_clk vss clk_buf",
        f"c_other_ck0 ck0 vss {ck0_load}",
        f"c_other_ck180 ck180 vss {ck180_load}",
    ]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6f}" for time, value in points) + ")"


def stepped(values, period, start, change, edge):
    """PWL points holding values[k] over cycle k, moving at the change fraction of the cycle before it."""
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            moment = start + (k - 1 + change) * period
            points += [(moment, values[k - 1]), (moment + edge, values[k])]
    return points


def read_table(path, columns):
    if not path.is_file():
        raise BenchError(f"no result file {path.name}")
    table = np.loadtxt(path, ndmin=2)
    if table.ndim != 2 or table.shape[1] != columns or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path.name}: unreadable result of shape {table.shape}")
    return table


def crossings(time, wave, level, direction):
    """Times where wave crosses level, rising (+1), falling (-1) or both (0), linearly interpolated."""
    above = wave >= level
    change = above[1:] != above[:-1]
    if direction > 0:
        change &= above[1:]
    elif direction < 0:
        change &= ~above[1:]
    index = np.nonzero(change)[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def slicer_run(corner, name, trims, levels, common_mode, threshold_level, with_dfe=False):
    """One transient of E+ on ck0, one input level and trim code a cycle, into dfe_sel and its route.

    Returns the decision of every cycle (q just before the next rising ck0), the rising ck0
    instants at the slicer's clock pin, and the q crossings of VDD/2.
    """
    levels = [levels[0]] * WARMUP + list(levels)
    trims = [trims[0]] * WARMUP + list(trims)
    cycles = len(levels)
    stop = CLOCK_START + (cycles + 0.5) * CLOCK_PERIOD
    inp = stepped([common_mode + level / 2 for level in levels], CLOCK_PERIOD, CLOCK_START, INPUT_CHANGE,
                  INPUT_EDGE)
    inn = stepped([common_mode - level / 2 for level in levels], CLOCK_PERIOD, CLOCK_START, INPUT_CHANGE,
                  INPUT_EDGE)
    trim_lines = []
    for k in range(5):
        bits = [corner.level(bits_of(code, 5)[k]) for code in trims]
        points = stepped(bits, CLOCK_PERIOD, CLOCK_START, INPUT_CHANGE, CLOCK_EDGE)
        trim_lines.append(f"v_trim{k} trim{k}_drv 0 {pwl(points)}")
        trim_lines.append(f"r_trim{k} trim{k}_drv trim{k} 100")
    pins = dict(en=1, force0=0, force1=0, qen=0, qop=0, qon=0, qmon=0)
    results = corner.folder / f"{name}.txt"
    body = "\n".join([
        *[f"v_{net} {net} 0 {corner.vdd}" for net in ("vdd_clk", "vdd_dfe", "vdd_slicer", "vdd_dac")],
        "vss vss 0 0",
        *bias_lines(corner),
        *[f"rload_{node} {node} vss 1g" for node in ("ib_ctle", "ib_tap", "ib_mon", "ib_sl1", "ib_sl2", "ib_sl3",
                                                      "ib_sl4")],
        # both thresholds at the tap DAC's output level, so the slicer's own switching point is measured
        f"vth th_src 0 {threshold_level}", "rthp th_src thp 1k", "rthn th_src thn 1k",
        "cw_thp thp vss 30f", "cw_thn thn vss 30f",
        f"vinp inp_src 0 {pwl(inp)}", f"rinp inp_src outp {CTLE_OUTPUT_OHM}",
        f"vinn inn_src 0 {pwl(inn)}", f"rinn inn_src outn {CTLE_OUTPUT_OHM}",
        "cw_outp outp vss 15f", "cw_outn outn vss 15f",
        *trim_lines,
        *pin_sources(corner, pins),
        "xsep outp outn thp thn ck0 trim0 trim1 trim2 trim3 trim4 ib_sl0 qep qbep vdd_slicer vss slicer",
        "cw_qep qep vss 3f",
        *(["xdfe qep qen qop qon qmon force0 force1 ck0 ck180 de do dm vdd_dfe vss dfe_sel",
            "cw_de de vss 25f", "cw_do do vss 25f", "cw_dm dm vss 25f"] if with_dfe else ["cw_dfe_ep qep vss 5f"]),
        *clock_tree(corner, "135f" if with_dfe else "145f", "125f"),
        ".options method=gear",
        f".tran 2p {stop:.6e} 0 10p",
        ".control",
        "set num_threads=1",
        "save v(ck0) v(qep)",
        "run",
        "set wr_singlescale",
        f"wrdata {results} v(ck0) v(qep)",
        ".endc"])
    ngspice(corner.deck(name, body))
    table = read_table(results, 3)
    time, clock, q = table.T
    half = corner.vdd / 2
    edges = crossings(time, clock, half, +1)
    if len(edges) < cycles:
        raise BenchError(f"{name}: {len(edges)} clock edges for {cycles} cycles")
    edges = edges[:cycles]
    expected = CLOCK_START + np.arange(cycles) * CLOCK_PERIOD
    if np.any(np.abs(edges - expected - np.median(edges - expected))[WARMUP:] > 20e-12):
        raise BenchError(f"{name}: the clock edges do not follow the bench clock")
    sample_at = edges + CLOCK_PERIOD - 30e-12
    decisions = (np.interp(sample_at, time, q) > half).astype(int)
    return decisions[WARMUP:], edges[WARMUP:], crossings(time, q, half, 0)


TRIM_BRACKET = 0.096        # every switching point must lie within this of zero
ANCHORS = [0, 8, 16, 24, 31]
ANCHOR_STEPS = 8            # 0.75 mV brackets
FILL_BRACKET = 0.004        # either side of the line between anchors
FILL_STEPS = 3              # 1 mV brackets, and 0.1 mV at code 16 for the overdrive runs
RETRY_BRACKET = 0.024       # for a code whose point fell outside its first bracket
RETRY_STEPS = 6
PRECONDITION = 0.15         # beyond every switching point, so the next test follows a known decision


class Bisection:
    """Brackets of switching points, halved by one slicer transient a step.

    A search is (code, side): the point after a 0 (side 0) or after a 1 (side 1). Each test
    follows a forcing cycle at the code under test, two of them after a jump from a distant code.
    """

    def __init__(self, corner, common_mode, threshold_level):
        self.corner, self.common_mode, self.threshold_level = corner, common_mode, threshold_level
        self.low, self.high, self.start = {}, {}, {}
        self.runs = 0

    def add(self, search, centre, half_width):
        self.low[search], self.high[search] = centre - half_width, centre + half_width
        self.start[search] = (self.low[search], self.high[search])

    def step(self, searches):
        codes, levels, tests = [], [], []
        previous = None
        for code, side in searches:
            forcing = 2 if previous is None or abs(code - previous) > 1 else 1
            codes += [code] * (forcing + 1)
            levels += [PRECONDITION if side else -PRECONDITION] * forcing
            levels.append((self.low[(code, side)] + self.high[(code, side)]) / 2)
            tests.append(len(levels) - 1)
            previous = code
        decisions, _, _ = slicer_run(self.corner, f"slicer_search{self.runs}", codes, levels, self.common_mode,
                                     self.threshold_level)
        self.runs += 1
        for (code, side), index in zip(searches, tests):
            if decisions[index - 1] != side:
                raise BenchError(f"slicer: the forcing cycle before code {code} gave {decisions[index - 1]}")
            middle = levels[index]
            if decisions[index]:
                self.high[(code, side)] = middle
            else:
                self.low[(code, side)] = middle

    def run(self, searches, steps):
        for _ in range(steps):
            self.step(searches)

    def point(self, search):
        return (self.low[search] + self.high[search]) / 2

    def width(self, search):
        return self.high[search] - self.low[search]

    def at_edge(self, search):
        low, high = self.start[search]
        return self.low[search] <= low or self.high[search] >= high


def slicer_search(corner, common_mode, threshold_level):
    """Switching point after a 0 at every trim code and after a 1 at code 16.

    The anchor codes are searched over the whole bracket. Every other code starts from a narrow
    bracket on the line between its anchors, and is searched again over a wider one if its point
    lies outside.
    """
    search = Bisection(corner, common_mode, threshold_level)
    anchors = [(code, 0) for code in ANCHORS] + [(TRIM_ZERO, 1)]
    for item in anchors:
        search.add(item, 0.0, TRIM_BRACKET)
    search.run(anchors, ANCHOR_STEPS)
    for item in anchors:
        if search.at_edge(item):
            raise BenchError(f"slicer: the switching point of code {item[0]} after a {item[1]} is outside "
                             f"+-{TRIM_BRACKET * 1e3:.0f} mV")

    # the other codes, and code 16 further in the same runs
    centre = [(TRIM_ZERO, 0), (TRIM_ZERO, 1)]
    fill = [(code, 0) for code in range(CODES) if code not in ANCHORS]
    line = np.interp([code for code, _ in fill], ANCHORS, [search.point((code, 0)) for code in ANCHORS])
    for item, predicted in zip(fill, line):
        search.add(item, predicted, FILL_BRACKET)
    search.run(fill + centre, FILL_STEPS)
    retry = [item for item in fill if search.at_edge(item)]
    if retry:
        for item in retry:
            search.add(item, search.point(item), RETRY_BRACKET)
        search.run(retry, RETRY_STEPS)
        outside = [code for code, _ in retry if search.at_edge((code, 0))]
        if outside:
            raise BenchError(f"slicer: switching points of codes {outside} are outside their brackets")
    after0 = np.array([search.point((code, 0)) for code in range(CODES)])
    return dict(after0_codes=after0, after0=search.point((TRIM_ZERO, 0)), after1=search.point((TRIM_ZERO, 1)),
                resolution=max(search.width((code, 0)) for code in range(CODES) if code != TRIM_ZERO),
                centre_resolution=max(search.width(item) for item in centre), runs=search.runs)


# CTLE large-signal limit

def tanh_fit(x, y, iterations=60):
    """Least-squares fit of y = a tanh(g x / a) by damped Gauss-Newton, a fixed number of iterations."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 8 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("the transfer needs at least 8 finite points in two equal 1-D arrays")
    order = np.argsort(x)
    x, y = x[order], y[order]
    centre = np.argmin(np.abs(x))
    span = max(3, x.size // 20)
    window = slice(max(0, centre - span), min(x.size, centre + span + 1))
    gain = np.polyfit(x[window], y[window], 1)[0]
    amplitude = np.max(np.abs(y))
    if not gain > 0 or not amplitude > 0:
        raise ValueError("the transfer is flat or inverted")
    damping = 1e-3
    for _ in range(iterations):
        argument = gain * x / amplitude
        model = amplitude * np.tanh(argument)
        residual = y - model
        sech2 = 1 / np.cosh(argument) ** 2
        jacobian = np.column_stack([np.tanh(argument) - argument * sech2, x * sech2])
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), jacobian.T @ residual)
        trial_a, trial_g = amplitude + step[0], gain + step[1]
        if trial_a > 0 and trial_g > 0:
            trial = y - trial_a * np.tanh(trial_g * x / trial_a)
            if trial @ trial <= residual @ residual:
                amplitude, gain = trial_a, trial_g
                damping = max(damping / 3, 1e-9)
                continue
        damping *= 10
    rms = float(np.sqrt(np.mean((y - amplitude * np.tanh(gain * x / amplitude)) ** 2)))
    return float(amplitude), float(gain), rms


CTLE_SWEEP = 3.6            # source volts either way, 1.8 V at the pads with the pads still inside the rails


def ctle_transfer(corner, term):
    """DC transfer from the pads to the CTLE output at the balance code and a middle boost code."""
    results = corner.folder / "ctle_dc.txt"
    pins = dict(en=1, cal=0, **code_pins("term", term, 5), **code_pins("boost", CTLE_BOOST, 3))
    # The front without the slicers, the calibration parts and the DACs. Their gates take no DC
    # current, and their latches made every point of the sweep converge slowly.
    body = "\n".join([
        *[f"v_{net} {net} 0 {corner.vdd}" for net in ("vdd_pad", "vdd_term", "vdd_ctle", "vdd_dac")],
        "vss vss 0 0",
        *bias_lines(corner),
        *[f"rload_{node} {node} vss 1g" for node in ("ib_tap", "ib_mon", "ib_sl0", "ib_sl1", "ib_sl2", "ib_sl3",
                                                      "ib_sl4")],
        *pin_sources(corner, pins),
        "xpadp rxp vdd_pad vss rx_pad",
        "xpadn rxn vdd_pad vss rx_pad",
        "xterm rxp rxn vcm term0 term1 term2 term3 term4 vdd_term vss rx_term",
        "xvcm vcm en vdd_term vss rx_vcm",
        "xctle rxp rxn vcm cal outp outn boost0 boost1 boost2 ib_ctle en cmref vdd_ctle vss ctle",
        "cw_outp outp vss 15f", "cw_outn outn vss 15f", "cw_cmref cmref vss 10f",
        # a floating source behind 50 ohm a side, so the legs set its common mode
        "vdrive drivep driven dc 0",
        "rdrivep drivep rxp 50",
        "rdriven driven rxn 50",
        NOOPITER,
        ".control",
        "set num_threads=1",
        f"dc vdrive {-CTLE_SWEEP} {CTLE_SWEEP} {CTLE_SWEEP / 30}",
        "let input = v(rxp) - v(rxn)",
        "let output = v(outp) - v(outn)",
        "let common = (v(outp) + v(outn)) / 2",
        f"wrdata {results} input output common",
        ".endc"])
    ngspice(corner.deck("ctle_dc", body))
    table = read_table(results, 6)
    x, y, common = table[:, 1], table[:, 3], table[:, 5]
    middle = int(np.argmin(np.abs(x)))
    offset = float(np.interp(0.0, x, y))
    try:
        amplitude, gain, rms = tanh_fit(x, y - offset)
    except ValueError as failure:
        raise BenchError(f"ctle transfer: {failure}") from None
    if amplitude > np.max(np.abs(y - offset)) * 2:
        raise BenchError(f"ctle transfer: the sweep does not reach the limit (fit {amplitude:.3f} V)")
    return dict(limit=amplitude, gain=gain, fit_rms=rms, offset=offset, common_mode=float(common[middle]),
                input_span=float(np.max(np.abs(x))))


NOISE_BAND = (1e6, 5e9)


def cal_noise(corner, term):
    """RMS differential noise at the CTLE output with cal set (gates tied to VCM), with the five
    slicers as load, integrated from 1 MHz to 5 GHz at the middle boost code."""
    pins = dict(front_pins(term, CTLE_BOOST), cal=1)
    body = "\n".join([
        *front_common(corner, pins),
        # the analysis wants an input to refer to, and only the output noise is used
        "vnoise_input noise_input 0 dc 0 ac 1", "rnoise_input noise_input 0 1k",
        NOOPITER,
        ".control",
        "set num_threads=1",
        f"noise v(outp,outn) vnoise_input dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
        "setplot noise2",
        "let total = onoise_total",
        "echo \"noise 0 $&total\"",
        ".endc"])
    text = ngspice(corner.deck("cal_noise", body, [ROOT / "lane" / "rx_lane.spice"]))
    total = float(parse_rows(text, "noise", 1, 1)[0, 0])
    if not total > 0:
        raise BenchError(f"cal noise: integrated output noise {total} V is not positive")
    return total


# calibration comparator

COMPARATOR_PERIOD = 8e-9
COMPARATOR_LEVELS = ([-0.02 + 0.004 * k for k in range(5)] + [-0.002 + 0.00025 * k for k in range(17)]
                     + [0.004 + 0.004 * k for k in range(5)])
RCAL_SOURCE_OHM = 200       # replica and pin resistor in parallel


def switch_point(levels, decisions, first):
    """Input midway between the two levels where the decisions flip, which they must do exactly once."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.shape != decisions.shape or levels.size < 2:
        raise BenchError("one level is needed for each decision")
    flips = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if len(flips) != 1 or decisions[0] != first:
        raise BenchError(f"decisions {decisions.tolist()} do not flip once from {first}")
    k = flips[0]
    return float((levels[k] + levels[k + 1]) / 2)


def comparator(corner, vref):
    """Switching point of cal_cmp with swap low and high, from a slow ramp of RCAL past the reference's
    DC level (vref from the operating point with the reference enabled)."""
    levels = [COMPARATOR_LEVELS[0]] * 2 + COMPARATOR_LEVELS
    swaps = [0] * len(levels) + [1] * len(levels)
    levels = levels + levels
    cycles = len(levels)
    start = 2e-9
    stop = start + (cycles + 0.5) * COMPARATOR_PERIOD
    rcal = stepped([vref + level for level in levels], COMPARATOR_PERIOD, start, 0.6, 100e-12)
    swap = stepped([corner.level(bit) for bit in swaps], COMPARATOR_PERIOD, start, 0.6, 50e-12)
    results = corner.folder / "comparator.txt"
    width = COMPARATOR_PERIOD / 2 - 50e-12
    body = "\n".join([
        f"v_vdd_term vdd_term 0 {corner.vdd}", f"v_vdd_pad vdd_pad 0 {corner.vdd}", "vss vss 0 0",
        *pin_sources(corner, dict(cal_en=1)),
        "xref vref cal_en vdd_term vss cal_ref",
        f"vrcal rcal_src 0 {pwl(rcal)}", f"rrcal rcal_src rcal {RCAL_SOURCE_OHM}",
        "xpadcal rcal vdd_pad vss rx_pad",
        f"vswap swap_drv 0 {pwl(swap)}", "rswap swap_drv cmp_swap 100",
        f"vclk clk_drv 0 pulse(0 {corner.vdd} {start} 50p 50p {width} {COMPARATOR_PERIOD})",
        "rclk clk_drv cmp_clk 100",
        "xcmp rcal vref cmp_swap cmp_clk cmp_q vdd_term vss cal_cmp",
        "cw_rcal rcal vss 20f", "cw_vref vref vss 5f",
        # the logic's synchroniser flop and the route to it
        "c_sync cmp_q vss 5f", "cw_cmp_q cmp_q vss 5f",
        ".options method=gear",
        f".tran 10p {stop:.6e} 0 50p",
        ".control",
        "set num_threads=1",
        "save v(cmp_clk) v(cmp_q)",
        "run",
        "set wr_singlescale",
        f"wrdata {results} v(cmp_clk) v(cmp_q)",
        ".endc"])
    ngspice(corner.deck("comparator", body))
    time, clock, q = read_table(results, 3).T
    half = corner.vdd / 2
    edges = crossings(time, clock, half, +1)
    if len(edges) < cycles:
        raise BenchError(f"comparator: {len(edges)} clock edges for {cycles} cycles")
    edges = edges[:cycles]
    # RCAL's level against the reference's DC value, so that the reference's ripple from the
    # comparator's kickback counts as part of the comparator's offset, as the calibration sees it
    inputs = np.array(levels)
    decisions = (np.interp(edges + COMPARATOR_PERIOD - 100e-12, time, q) > half).astype(int)
    points = []
    per_swap = cycles // 2
    for side in (0, 1):
        chunk = slice(side * per_swap + 2, (side + 1) * per_swap)
        try:
            points.append(switch_point(inputs[chunk], decisions[chunk], side))
        except BenchError as failure:
            raise BenchError(f"comparator with swap {side}: {failure}") from None
    switch_low, switch_high = points
    return dict(offset=(switch_low - switch_high) / 2, common=(switch_low + switch_high) / 2,
                switch_low=switch_low, switch_high=switch_high)


# slicer timing against what dfe_sel accepts

OVERDRIVES = [0.02, 0.001, 0.0001]


def clock_to_q(corner, common_mode, threshold_level, after0, after1):
    """Clock to q of E+ into dfe_sel at each overdrive, rising (after a 0) and falling (after a 1)."""
    levels = [-PRECONDITION]
    for overdrive in OVERDRIVES:
        levels += [after0 + overdrive, after1 - overdrive]
    decisions, edges, q_crossings = slicer_run(corner, "slicer_tcq", [TRIM_ZERO] * len(levels), levels,
                                               common_mode, threshold_level, with_dfe=True)
    delays = np.full((len(OVERDRIVES), 2), np.inf)
    for index in range(len(OVERDRIVES)):
        for side in (0, 1):
            cycle = 1 + 2 * index + side
            if decisions[cycle] != 1 - side:
                continue
            after = q_crossings[(q_crossings > edges[cycle]) & (q_crossings < edges[cycle] + CLOCK_PERIOD)]
            if len(after):
                delays[index, side] = after[0] - edges[cycle]
    if not np.all(np.isfinite(delays[0])):
        raise BenchError(f"slicer: no decision at {OVERDRIVES[0] * 1e3:.0f} mV overdrive")
    return delays


def latest_passing(arrivals, passed):
    """Arrival of the last passing launch before the first failure, launches in rising order."""
    arrivals = np.asarray(arrivals, dtype=float)
    passed = np.asarray(passed, dtype=bool)
    if arrivals.shape != passed.shape or arrivals.size < 2 or not np.all(np.isfinite(arrivals)):
        raise BenchError("one finite arrival is needed for each launch")
    if np.any(np.diff(arrivals) < -20e-12):
        raise BenchError("arrivals do not rise with the launches")
    if not passed[0]:
        raise BenchError("the first launch already failed")
    if np.all(passed):
        raise BenchError("even the latest launch passed, so the search did not bracket")
    return float(arrivals[np.argmin(passed) - 1])


DFE_COARSE = [300e-12 + 25e-12 * k for k in range(23)]    # after the bench's ck0 edge, one cycle each
DFE_FINE_STEP = 6e-12
DFE_FINE_LEVELS = 10                                       # for each edge, across 60 ps
DFE_EARLY = 4
DFE_SOURCE_OHM = 1000


def dfe_run(corner, name, launches):
    """E+ toggles every cycle, launched the given time after the bench's ck0 edge, with E- opposite
    and both odd slicers at 1, so the even lane always selects E+ and a late E+ shows as a wrong
    bit. Returns the arrival of E+ after the rising ck0 at dfe_sel, whether de took it, and whether
    the edge was a rising one.
    """
    # E+ holds 0 and then toggles early a few times, so that its first edge marks the latency
    # through dfe_sel before the launches under test
    hold = WARMUP + 2
    launches = [DFE_COARSE[0]] * DFE_EARLY + list(launches)
    cycles = len(launches) + hold + 4
    values = [0 if k < hold else (k - hold + 1) % 2 for k in range(cycles)]
    stop = CLOCK_START + (cycles + 3.5) * CLOCK_PERIOD
    points = [(0.0, corner.level(values[0]))]
    for k in range(hold, cycles):
        launch = launches[min(k - hold, len(launches) - 1)]
        moment = CLOCK_START + k * CLOCK_PERIOD + launch
        points += [(moment - 15e-12, corner.level(values[k - 1])), (moment + 15e-12, corner.level(values[k]))]
    opposite = [(time, corner.vdd - level) for time, level in points]
    pins = dict(force0=0, force1=0, qop=1, qon=1, qmon=0)
    results = corner.folder / f"{name}.txt"
    body = "\n".join([
        *[f"v_{net} {net} 0 {corner.vdd}" for net in ("vdd_clk", "vdd_dfe")],
        "vss vss 0 0",
        f"vqep qep_drv 0 {pwl(points)}", f"rqep qep_drv qep {DFE_SOURCE_OHM}",
        f"vqen qen_drv 0 {pwl(opposite)}", f"rqen qen_drv qen {DFE_SOURCE_OHM}",
        *pin_sources(corner, pins),
        "cw_qep qep vss 3f", "cw_qen qen vss 3f",
        "xdfe qep qen qop qon qmon force0 force1 ck0 ck180 de do dm vdd_dfe vss dfe_sel",
        # deserialiser inputs and the route to them
        "c_deser_de de vss 5f", "c_deser_do do vss 5f", "c_deser_dm dm vss 5f",
        "cw_de de vss 5f", "cw_do do vss 5f", "cw_dm dm vss 8f",
        *clock_tree(corner, "130f", "95f"),
        ".options method=gear",
        f".tran 2p {stop:.6e} 0 20p",
        ".control",
        "set num_threads=1",
        "save v(ck0) v(qep) v(de)",
        "run",
        "set wr_singlescale",
        f"wrdata {results} v(ck0) v(qep) v(de)",
        ".endc"])
    ngspice(corner.deck(name, body))
    time, clock, data, output = read_table(results, 4).T
    half = corner.vdd / 2
    edges = crossings(time, clock, half, +1)
    if len(edges) < cycles + 3:
        raise BenchError(f"dfe_sel: {len(edges)} clock edges for {cycles} cycles")
    expected_edges = CLOCK_START + np.arange(len(edges)) * CLOCK_PERIOD
    if np.any(np.abs(edges - expected_edges - np.median(edges - expected_edges))[WARMUP:] > 20e-12):
        raise BenchError("dfe_sel: the clock edges do not follow the bench clock")
    arrivals = crossings(time, data, half, 0)
    tested = range(hold + DFE_EARLY, hold + len(launches))
    arrival = np.full(cycles, np.nan)
    for k in tested:
        moved = arrivals[(arrivals > edges[k] - 100e-12) & (arrivals < edges[k + 1] - 100e-12)]
        if len(moved) != 1:
            raise BenchError(f"dfe_sel: E+ moved {len(moved)} times in cycle {k}")
        arrival[k] = moved[0] - edges[k]

    # latency from the first edge and the earliest launches, which must all pass
    best = None
    early = list(range(hold - 2, hold + DFE_EARLY))
    for latency in range(1, 4):
        sampled = np.interp(edges[early] + (latency + 0.5) * CLOCK_PERIOD, time, output) > half
        if np.all(sampled == np.array([values[k] for k in early], dtype=bool)):
            best = latency
            break
    if best is None:
        raise BenchError("dfe_sel: the earliest launches do not reach de at any latency")
    tested = [k for k in tested if k + best + 1 < len(edges)]
    sampled = np.interp(edges[tested] + (best + 0.5) * CLOCK_PERIOD, time, output) > half
    expected = np.array([values[k] for k in tested], dtype=bool)
    return arrival[tested], sampled == expected, expected


def dfe_fine(corner, name, windows):
    """Pass or fail of each launch in the rising and the falling window, each edge under test
    between two early ones, since a late edge that fails leaves dfe_sel's latch in the wrong state
    for the next cycle."""
    safe = DFE_COARSE[0]
    launches = [launch for level in windows[0] for launch in (level, safe)]
    launches += [launch for level in windows[1] for launch in (safe, level)]
    arrivals, passed, rising = dfe_run(corner, name, launches)
    results = []
    for index, edge in enumerate((True, False)):
        block = slice(2 * len(windows[0]) * index, 2 * len(windows[0]) * index + 2 * len(windows[index]))
        chosen = rising[block] == edge
        results.append((arrivals[block][chosen], passed[block][chosen]))
    return results


def dfe_latest(corner):
    """Latest arrival of a rising and of a falling E+ edge after the rising ck0 that dfe_sel still
    passes to de.

    The coarse run alternates the edges with launches that grow every cycle, so only its first
    failure is clean. The fine run searches either side of it for both edges, and once more
    further on for an edge that still passed everywhere.
    """
    _, passed, rising = dfe_run(corner, "dfe_coarse", DFE_COARSE)
    if passed.all() or not passed[0]:
        raise BenchError(f"dfe_sel: the coarse launches gave {passed.astype(int).tolist()}, no bracket")
    first = int(np.argmin(passed))
    failing = bool(rising[first])
    steps = DFE_FINE_STEP * np.arange(DFE_FINE_LEVELS)
    window = DFE_FINE_STEP * (DFE_FINE_LEVELS - 1)
    start = {failing: DFE_COARSE[first] - window, not failing: DFE_COARSE[first] - window / 2}
    latest = {}
    for attempt in range(2):
        edges = [edge for edge in (True, False) if edge not in latest]
        windows = [start[edge] + steps if edge in edges else np.array([]) for edge in (True, False)]
        results = dfe_fine(corner, f"dfe_fine{attempt}", windows)
        for edge, (arrivals, ok) in zip((True, False), results):
            if edge not in edges:
                continue
            name = "rising" if edge else "falling"
            if ok.all() and attempt == 0:
                start[edge] += window
                continue
            try:
                latest[edge] = latest_passing(arrivals, ok)
            except BenchError as failure:
                raise BenchError(f"dfe_sel, {name} E+: {failure}") from None
        if len(latest) == 2:
            break
    return [latest[True], latest[False]]


def resolve_overdrive(overdrives, delays, latest):
    """Least overdrive whose clock to q is within the latest arrival for both edges, interpolated in
    log overdrive.

    delays has a rising and a falling column, and latest gives the latest arrival of each (or one
    for both). Returns None when every overdrive given is in time, so the answer lies below the range.
    """
    overdrives = np.asarray(overdrives, dtype=float)
    delays = np.asarray(delays, dtype=float)
    latest = np.broadcast_to(np.asarray(latest, dtype=float), (2,))
    if overdrives.ndim != 1 or delays.shape != (len(overdrives), 2) or len(overdrives) < 2:
        raise ValueError("one delay pair is needed for each of two or more overdrives")
    if np.any(np.diff(overdrives) >= 0):
        raise ValueError("overdrives must fall from the first to the last")
    if np.any(np.isnan(latest)) or not np.all(latest > 0):
        raise ValueError(f"latest arrival {latest.tolist()} is not a positive time")
    late = np.max(delays - latest, axis=1)
    if not late[0] <= 0:
        raise ValueError(f"even {overdrives[0] * 1e3:g} mV resolves after the latest arrival")
    for k in range(1, len(overdrives)):
        if not late[k] <= 0:
            if not np.isfinite(late[k]):
                return float(overdrives[k - 1])
            fraction = -late[k - 1] / (late[k] - late[k - 1])
            logs = np.log(overdrives[k - 1:k + 1])
            return float(np.exp(logs[0] + fraction * (logs[1] - logs[0])))
    return None


def measure(corner, channel_name="spec"):
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    channel_path = channel(corner, channel_name)
    termination_result = termination(corner)
    balance = termination_result["balance"]
    reference, ctle_common = ctle_reference(corner)
    dac_result = dacs(corner, reference)
    at_slicer = thresholds(corner, dac_result, reference, ctle_common)
    front = front_response(corner, balance, channel_path)
    ctle = ctle_transfer(corner, balance)
    ctle_noise = cal_noise(corner, balance)
    comparator_result = comparator(corner, termination_result["vref"])

    # slicer at the CTLE's output common mode, thresholds at the tap DAC's
    common_mode, threshold_level = ctle["common_mode"], dac_result["common_mode"]
    trims = slicer_search(corner, common_mode, threshold_level)
    points = [trims["after0"], trims["after1"]]
    delays = clock_to_q(corner, common_mode, threshold_level, *points)
    latest = dfe_latest(corner)
    resolve = resolve_overdrive(OVERDRIVES, delays, latest)

    # Every overdrive tried was in time. A transient without noise resolves far smaller ones, so
    # the least overdrive tried is given as a bound rather than extrapolating below it.
    bound = resolve is None
    if bound:
        resolve = OVERDRIVES[-1]

    # The trim steps are taken after a 0 and referred to code 16 in the same runs. The hysteresis
    # is taken as that of code 16 at every code.
    offset = float(np.mean(points))
    trim = trims["after0_codes"] - trims["after0_codes"][TRIM_ZERO]

    tau = centre_tap_tau(termination_result["vcm_source_ohm"], termination_result["rdiff"][balance])
    return {
        "generated_by": "benches/blocks.py measure()",
        "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "rpin_ohm": corner.rpin, "ui_s": UI,
        "replica": {"resistance_ohm": termination_result["replica"].tolist()},
        "legs": {"rdiff_ohm": termination_result["rdiff"].tolist()},
        "reference": {"vref_v": termination_result["vref"]},
        "comparator": {"offset_v": comparator_result["offset"]},
        "vcm": {"target_v": termination_result["vcm"], "tau_s": tau},
        "channel": {"name": channel_name, "length_m": CHANNEL_LENGTHS_M[channel_name]},
        "front": front,
        "ctle": {"limit_v": ctle["limit"], "cal_noise_rms_v": ctle_noise},
        "tap_dac": {"h1_v": at_slicer["h1"].tolist()},
        "mon_dac": {"threshold_v": at_slicer["threshold"].tolist(), "h1_scale": dac_result["scale"],
                    "threshold_x2_v": at_slicer["threshold_x2"].tolist(), "h1_scale_x2": dac_result["scale_x2"]},
        "slicer": {"offset_v": offset, "trim_v": trim.tolist(),
                   "hysteresis_v": float(points[0] - points[1]), "resolve_v": resolve},
        "noise": dict(NOISE),
        "details": {
            "balance_code": balance, "rcal_v": termination_result["rcal"].tolist(),
            "vcm_source_ohm": termination_result["vcm_source_ohm"],
            "comparator_switch_v": [comparator_result["switch_low"], comparator_result["switch_high"]],
            "ctle_gain": ctle["gain"], "ctle_fit_rms_v": ctle["fit_rms"], "ctle_output_cm_v": common_mode,
            "threshold_cm_v": threshold_level, "cmref_v": reference,
            "tap_dac_v": dac_result["h1"].tolist(), "mon_dac_v": dac_result["threshold"].tolist(),
            "mon_dac_x2_v": dac_result["threshold_x2"].tolist(),
            "threshold_ratio": {"tap": at_slicer["tap_ratio"], "monitor": at_slicer["threshold_ratio"],
                                "monitor_x2": at_slicer["threshold_x2_ratio"]},
            "threshold_anchors": {"tap": TAP_ANCHORS, "monitor": MONITOR_ANCHORS},
            "trim_resolution_v": trims["resolution"],
            "centre_resolution_v": trims["centre_resolution"], "slicer_search_runs": trims["runs"],
            "slicer_after0_v": float(points[0]), "slicer_after1_v": float(points[1]),
            "overdrive_v": OVERDRIVES,
            "clock_to_q_s": [[float(value) if np.isfinite(value) else None for value in row] for row in delays],
            "dfe_latest_arrival_s": latest,
            "resolve_is_bound": bound,
            "cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started,
        },
    }
