"""Self-checking cases of rx_ctrl with the link model as its analog side, one cocotb test each."""
import json
import math
from pathlib import Path

import cocotb
import numpy as np

from model.analog import CMP_NOISE_RMS_V, VCM_WINDOW_V, AnalogSide
from tb import expect
from tb import registers as reg
from tb.bringup import Settings, bring_up, codes, edges, prbs, program, scan, status, wait_for
from tb.driver import LaneDriver, now_s

ROOT = Path(__file__).resolve().parent.parent
BLOCKS_DIR = ROOT / "tests" / "cases"
CASES = []

# Shortened from the mission values wherever the case does not test them: the centre tap settles
# with tau = 1 us instead of the board's milliseconds, so one SETTLE unit (8.2 us) covers it, and
# periodic recalibration is off. Every case but the normal bring-up also counts 64 samples a code
# in offset calibration instead of 256, since it judges the trims to one code at most, and the
# scan under host writes counts 128 samples a code instead of 256.
FAST_VCM_S = 1e-6
SHORT = dict(settle_units=1, recal_units=0)
PRBS_CYCLES = 1024


def case(function):
    CASES.append(function.__name__)
    return cocotb.test(timeout_time=20, timeout_unit="ms")(function)


def blocks(corner):
    path = BLOCKS_DIR / f"blocks_{corner}.json"
    if not path.is_file():
        raise FileNotFoundError(f"no block figures for {corner} at {path}")
    return json.loads(path.read_text())


class Checks:
    """Collects every mismatch of a case, so a failing case reports all of them at once."""

    def __init__(self, dut):
        self.log = dut._log
        self.failures = []

    def __call__(self, condition, message):
        if condition:
            self.log.info("ok: %s", message)
        else:
            self.log.error("FAILED: %s", message)
            self.failures.append(message)

    def done(self):
        assert not self.failures, "; ".join(self.failures)


async def open_lane(dut, corner, seed, **overrides):
    overrides.setdefault("vcm_tau_s", FAST_VCM_S)
    side = AnalogSide(blocks(corner), seed=seed, **overrides)
    lane = LaneDriver(dut, side)
    await lane.start()
    await lane.release()
    return lane, side


def check_term(check, side, found, time_s=0.0):
    balance = expect.balance_code(side, time_s)
    check(balance is not None, f"the replica table crosses the reference (balance {balance})")
    if balance is not None:
        check(abs(found["term"] - balance) <= 1,
              f"TERM {found['term']} within one LSB of balance {balance:.2f} (trips {found['trips']})")


def check_trims(check, side, found, skip=()):
    crossings = expect.trim_crossings(side)
    for name in ("ep", "en", "op", "on"):
        if name in skip:
            continue
        target = crossings[name]
        check(target is not None and abs(found["trims"][name] - target) <= 1,
              f"TRIM_{name.upper()} {found['trims'][name]} within one code of the model's crossing {target}")
        check(not found["flags"][f"{name}_fail"], f"{name.upper()}_FAIL clear")
    zero = expect.monitor_zero(side)
    check(zero is not None and abs(found["mon_zero"] - zero) <= 1,
          f"MON_ZERO {found['mon_zero']} within one code of the model's zero {zero}")


def check_scan(check, side, found, result):
    windows = expect.scan_edges(side, found["boost"], found["tap"], found["term"], found["mon_zero"])
    check.log.info("codes %s, scan %s, windows %s", {key: found[key] for key in ("term", "boost", "tap", "mon_zero")},
                   result, windows)
    for name, window in windows.items():
        code, missing = result["edges"][name], result["not_found"][name]
        where = f"model's window {window[:2]}{', eye edge beyond the monitor range' if window[2] else ''}"
        check(expect.edge_agrees(code, missing, window),
              f"edge {name} at {code}{' (not found)' if missing else ''} agrees with the {where}")
        check(not missing, f"edge {name} found inside the monitor range")


def settings_for(side, **changes):
    chosen = side.choose_codes()
    return Settings(**{**SHORT, "boost": chosen["boost"], "tap": chosen["tap"], **changes})


# normal bring-up, full sample counts, then PRBS and the margin scan

async def normal_bring_up(dut, corner):
    check = Checks(dut)
    lane, side = await open_lane(dut, corner, seed=11)
    settings = settings_for(side)
    await bring_up(lane, settings)
    found = await codes(lane)
    check_term(check, side, found)
    check(not any(found["flags"].values()), f"no flag set ({found['flags']})")
    check_trims(check, side, found)
    link = await prbs(lane, PRBS_CYCLES)
    check(link["lock"] and link["errors"] == 0, f"PRBS7 locked with no error in mission ({link})")
    result = await scan(lane, settings)
    check_scan(check, side, found, result)
    check.done()


@case
async def bring_up_tt(dut):
    await normal_bring_up(dut, "tt")


@case
async def bring_up_ss(dut):
    await normal_bring_up(dut, "ss")


@case
async def bring_up_ff(dut):
    await normal_bring_up(dut, "ff")


# the pin resistor open or shorted, so no pass can trip

async def pin_fault(dut, rpin_ohm, trip, term):
    check = Checks(dut)
    lane, side = await open_lane(dut, "tt", seed=21, rpin_ohm=rpin_ohm)
    settings = settings_for(side, offset_samples=64)
    await bring_up(lane, settings)
    found = await codes(lane)
    check(found["flags"]["term_fail"], "TERM_FAIL set")
    check(found["trips"] == {"a": trip, "b": trip}, f"both trips at {trip} ({found['trips']})")
    check(found["term"] == term, f"TERM kept at the clipped mean {term} (read {found['term']})")
    check(not found["flags"]["term_timeout"], "no TERM_TIMEOUT")
    check_trims(check, side, found)
    check.done()


@case
async def pin_open(dut):
    # RCAL sits at VDD at every code, so both passes start flipped
    await pin_fault(dut, math.inf, trip=0, term=0)


@case
async def pin_shorted(dut):
    # RCAL sits at ground at every code, so neither pass flips
    await pin_fault(dut, 0.0, trip=32, term=31)


# comparator offset at the slow corner, where RCAL moves least a code

async def comparator_offset(dut, offset_v):
    check = Checks(dut)
    lane, side = await open_lane(dut, "ss", seed=31, cmp_offset_v=offset_v)
    settings = settings_for(side, offset_samples=64)
    await bring_up(lane, settings)
    found = await codes(lane)
    check_term(check, side, found)
    check(not found["flags"]["term_fail"], "TERM_FAIL clear")
    spread = found["trips"]["a"] - found["trips"]["b"]
    if offset_v > 0:
        check(spread > 0, f"a positive offset trips pass A above pass B ({found['trips']})")
    elif offset_v < 0:
        check(spread < 0, f"a negative offset trips pass A below pass B ({found['trips']})")
    else:
        check(abs(spread) <= 1, f"no offset, trips within one code ({found['trips']})")
    check.done()


@case
async def comparator_offset_minus_15mv(dut):
    await comparator_offset(dut, -15e-3)


@case
async def comparator_offset_zero(dut):
    await comparator_offset(dut, 0.0)


@case
async def comparator_offset_plus_15mv(dut):
    await comparator_offset(dut, 15e-3)


# trips 6 and 11 in both orders must load 8, not 9

def trips_setting(params, first, second):
    """Pin resistor and comparator offset that trip pass A at first and pass B at second.

    Pass A flips at the first code with RCAL - vref above the offset, pass B at the first with it
    at or above minus the offset. We search a fixed grid of pin resistors for the one that leaves
    the widest room for the comparator's noise, and put the offset in the middle of that room.
    """
    best = None
    side = AnalogSide(params, seed=0, noise=False)
    for rpin in np.linspace(200.0, 800.0, 1201):
        side.rpin_ohm = float(rpin)
        above = np.array([side.rcal(0.0, code) for code in range(32)]) - side.figures.vref_v
        # pass A: above[first - 1] <= offset < above[first]; pass B: above[second - 1] < -offset <= above[second]
        low = max(above[first - 1], -above[second])
        high = min(above[first], -above[second - 1])
        if high > low and (best is None or high - low > best[0]):
            best = (high - low, float(rpin), (low + high) / 2)
    if best is None:
        raise ValueError(f"no pin resistor on the grid trips the passes at {first} and {second}")
    return best[1], best[2], best[0]


async def trip_order(dut, first, second):
    check = Checks(dut)
    params = blocks("tt")
    rpin, offset, room = trips_setting(params, first, second)
    dut._log.info("pin %.1f ohm, comparator offset %.2f mV, room %.2f mV", rpin, offset * 1e3, room * 1e3)
    check(room > 6 * CMP_NOISE_RMS_V, f"room for the comparator's noise, {room * 1e3:.2f} mV, is six sigma or more")
    # the override adds to the corner's own comparator offset
    own = float(params["comparator"]["offset_v"])
    lane, side = await open_lane(dut, "tt", seed=41, rpin_ohm=rpin, cmp_offset_v=offset - own)
    settings = settings_for(side, offset_samples=64)
    await bring_up(lane, settings)
    found = await codes(lane)
    check(found["trips"] == {"a": first, "b": second}, f"trips a={first} b={second} (read {found['trips']})")
    check(found["term"] == 8, f"TERM loads (6 + 11) >> 1 = 8 (read {found['term']})")
    check(not found["flags"]["term_fail"], "TERM_FAIL clear")
    check.done()


@case
async def trips_6_then_11(dut):
    await trip_order(dut, 6, 11)


@case
async def trips_11_then_6(dut):
    await trip_order(dut, 11, 6)


# a stuck slicer and an offset beyond the trim range

@case
async def stuck_slicer(dut):
    check = Checks(dut)
    lane, side = await open_lane(dut, "tt", seed=51, stuck={"op": 0})
    settings = settings_for(side, offset_samples=64)
    await bring_up(lane, settings)
    found = await codes(lane)
    check(found["flags"]["op_fail"], "OP_FAIL set")
    check(not found["flags"]["op_retry"], "no retry on a count of 0 at every code")
    check(found["trims"]["op"] == 0, f"TRIM_OP at code 0, the end that gives more ones (read {found['trims']['op']})")
    check_trims(check, side, found, skip=("op",))
    check.done()


def beyond_trim(size_v):
    """Corner and sign at which an offset of size_v lies beyond the trim range, with the end code it gives.

    The offset must clear the range by two sigma of the slicers' noise with cal set plus their
    hysteresis band, so that the count stays below half the samples at every code and no crossing
    exists. The sweep may then read all zeros or a noisy tail, and either way the logic must set the
    FAIL bit and load the end code with the most ones. Corners are tried in tt, ss, ff order, the
    positive offset first.
    """
    for corner in ("tt", "ss", "ff"):
        side = AnalogSide(blocks(corner), seed=0)
        figures = side.figures
        clear = 2 * figures.cal_noise() + figures.hysteresis_v / 2 + figures.resolve_v
        points = figures.trim_v + figures.slicer_offset_v
        if points.min() + size_v > clear:
            return corner, size_v, 0
        if points.max() - size_v < -clear:
            return corner, -size_v, 31
    raise ValueError(f"an offset of {size_v * 1e3:.0f} mV lies within the trim range at every corner")


@case
async def offset_beyond_trim(dut):
    check = Checks(dut)
    corner, offset, end = beyond_trim(50e-3)
    dut._log.info("%+.0f mV on O- at %s, expected end code %d", offset * 1e3, corner, end)
    lane, side = await open_lane(dut, corner, seed=52, slicer_offset_v={"on": offset})
    settings = settings_for(side, offset_samples=64)
    await bring_up(lane, settings)
    found = await codes(lane)
    check(found["flags"]["on_fail"], "ON_FAIL set")
    check(found["trims"]["on"] == end, f"TRIM_ON at the end code {end} (read {found['trims']['on']})")
    check_trims(check, side, found, skip=("on",))
    check.done()


# offset calibration must wait for the centre tap

@case
async def centre_tap_settling(dut):
    check = Checks(dut)
    tau = 20e-6
    units = 8
    lane, side = await open_lane(dut, "tt", seed=61, vcm_tau_s=tau)
    settings = settings_for(side, offset_samples=64, settle_units=units)
    await bring_up(lane, settings)
    found = await codes(lane)
    trace = lane.trace_fields()
    en_rise = next(time for time, pins in trace if pins["en"])
    term_end = next(time for time, pins in trace if time > en_rise and not pins["cal_en"])
    offset_start = next(time for time, pins in trace if time > en_rise and pins["force_sel"])
    settled = en_rise + tau * math.log(side.figures.vcm_target_v / VCM_WINDOW_V)
    dut._log.info("en %.1f us, termination done %.1f us, VCM settled %.1f us, offset start %.1f us",
                  en_rise * 1e6, term_end * 1e6, settled * 1e6, offset_start * 1e6)
    check(term_end < settled, "the centre tap is still settling when termination calibration ends")
    check(offset_start - term_end >= units * reg.UNIT_S - 16e-9,
          f"offset calibration starts {(offset_start - term_end) * 1e6:.1f} us after termination, "
          f"SETTLE is {units * reg.UNIT_S * 1e6:.1f} us")
    check(offset_start >= settled, "offset calibration starts after the centre tap has settled")
    check_trims(check, side, found)
    check.done()


# recalibration in mission follows a drifting replica one LSB a run

@case
async def recalibration_drift(dut):
    check = Checks(dut)
    drift = 200.0
    runs = 6
    lane, side = await open_lane(dut, "tt", seed=71, replica_drift_per_s=drift)
    settings = settings_for(side, offset_samples=64, recal_units=2)
    await bring_up(lane, settings)
    mission = now_s()
    await wait_for(lane, lambda s: s["prbs_lock"], 4096, "PRBS lock")
    await lane.write(reg.PRBS_ERRORS, 0)
    history = [(0, await lane.read(reg.TERM))]
    for _ in range(40 * runs):
        state = await status(lane)
        if state["recal_runs"] != history[-1][0] and state["state"] == reg.MISSION:
            history.append((state["recal_runs"], await lane.read(reg.TERM)))
            if state["recal_runs"] >= runs:
                break
        await lane.cycles(256)
    end_time = now_s()
    dut._log.info("runs and codes: %s", history)
    check(history[-1][0] >= runs, f"{runs} recalibration runs seen (last {history[-1][0]})")
    for (runs_a, code_a), (runs_b, code_b) in zip(history, history[1:]):
        check(abs(code_b - code_a) <= runs_b - runs_a,
              f"TERM moves {code_b - code_a} over {runs_b - runs_a} run(s)")
    check(history[-1][1] - history[0][1] >= 2, f"TERM follows the drift upward ({history[0][1]} to {history[-1][1]})")
    balance = expect.balance_code(side, end_time)
    check(abs(history[-1][1] - balance) <= 1, f"final TERM {history[-1][1]} within one LSB of balance {balance:.2f}")
    terms = [pins["term"] for time, pins in lane.trace_fields() if time >= mission]
    check(all(abs(b - a) <= 1 for a, b in zip(terms, terms[1:])), "in mission the leg code pin never steps by more than one")
    state = await status(lane)
    errors = await lane.read(reg.PRBS_ERRORS)
    check(state["prbs_lock"] and errors == 0, f"PRBS7 locked with no error through the runs ({errors} errors)")
    check.done()


# all-zero data must not lock the PRBS checker

@case
async def all_zero_data(dut):
    check = Checks(dut)
    lane, side = await open_lane(dut, "tt", seed=81, pattern="zeros")
    settings = settings_for(side, offset_samples=64)
    await bring_up(lane, settings)
    await lane.write(reg.PRBS_ERRORS, 0)
    locked = False
    for _ in range(8):
        await lane.cycles(64)
        locked |= (await status(lane))["prbs_lock"]
    errors = await lane.read(reg.PRBS_ERRORS)
    check(not locked, "PRBS_LOCK stays clear on all-zero data")
    check(errors >= 8 * 64, f"PRBS_ERRORS counts at least one a word ({errors})")
    check.done()


# with h0 under 2 h1 a wrongly labelled previous bit at the word boundary makes a false edge

@case
async def word_boundary_class(dut):
    check = Checks(dut)
    cursors = [0.10, 0.07]
    lane, side = await open_lane(dut, "tt", seed=91, cursors=cursors)
    tap = int(np.argmin(np.abs(side.figures.tap_h1_v - cursors[1])))
    settings = settings_for(side, offset_samples=64, tap=tap, boost=0)
    await bring_up(lane, settings)
    found = await codes(lane)
    windows = expect.scan_edges(side, found["boost"], found["tap"], found["term"], found["mon_zero"])
    near = min(abs(window[0] - found["mon_zero"]) for window in windows.values())
    check(near >= 10, f"every edge window lies 10 codes or more from MON_ZERO, so a false edge shows ({windows})")
    result = await scan(lane, settings)
    check_scan(check, side, found, result)
    check.done()


# host writes while a scan runs

@case
async def writes_during_scan(dut):
    """MON_CODE writes must wait for the scan's end, and a trim stepped away and back must be discarded.

    The eye is made small (h0 35 mV, h1 15 mV) so that a data trim at the end of its range flips
    data decisions, and any sample the scan counted under it would make a false edge.
    """
    check = Checks(dut)
    cursors = [0.035, 0.015]
    lane, side = await open_lane(dut, "tt", seed=101, cursors=cursors)
    tap = int(np.argmin(np.abs(side.figures.tap_h1_v - cursors[1])))
    settings = settings_for(side, offset_samples=64, scan_samples=128, tap=tap, boost=0)
    await bring_up(lane, settings)
    found = await codes(lane)
    await lane.write(reg.CTRL, reg.SCAN)
    writes = 0
    for index in range(settings.scan_cycles() // 128):
        await lane.cycles(128)
        if not (await status(lane))["scan_busy"]:
            break
        away = 31 if index % 2 else 0
        await lane.write(reg.MON_CODE, 127 - away * 4)
        await lane.write(reg.TRIM["ep"], away)
        await lane.write(reg.TRIM["en"], away)
        await lane.write(reg.TRIM["ep"], found["trims"]["ep"])
        await lane.write(reg.TRIM["en"], found["trims"]["en"])
        writes += 1
    last_code = 127 - (31 if (writes - 1) % 2 else 0) * 4
    await wait_for(lane, lambda s: s["scan_done"] and not s["scan_busy"], settings.scan_cycles(), "scan end")
    result = await edges(lane)
    check(writes >= 8, f"{writes} write bursts landed inside the scan")
    check_scan(check, side, found, result)
    await lane.cycles(8)
    check(lane.pins_now()["mon_code"] == last_code, f"the last MON_CODE write ({last_code}) reaches the pin after the scan")
    check.done()


# reset in the middle of offset calibration

@case
async def reset_during_calibration(dut):
    check = Checks(dut)
    lane, side = await open_lane(dut, "tt", seed=111)
    settings = settings_for(side, offset_samples=64)
    await program(lane, settings)
    await lane.write(reg.CTRL, reg.START)
    await wait_for(lane, lambda s: s["state"] == 3, settings.bring_up_cycles(), "offset calibration")
    await lane.cycles(2000)
    await lane.reset(16)
    # PRBS_ERRORS counts whatever arrives, reset or not, so it is left out
    values = {address: await lane.read(address) for address in reg.RESET_VALUES if address != reg.PRBS_ERRORS}
    wrong = {f"{address:#04x}": value for address, value in values.items() if value != reg.RESET_VALUES[address]}
    check(not wrong, f"every register reads its reset value after reset (differ: {wrong})")
    pins = lane.pins_now()
    check(pins["en"] == 0 and pins["cal"] == 0 and pins["cal_en"] == 0, f"en, cal and cal_en low ({pins})")
    await bring_up(lane, settings)
    found = await codes(lane)
    check_term(check, side, found)
    check(not any(found["flags"].values()), f"no flag set ({found['flags']})")
    check_trims(check, side, found)
    link = await prbs(lane, PRBS_CYCLES)
    check(link["lock"] and link["errors"] == 0, f"PRBS7 locked with no error ({link})")
    check.done()


# offset calibration judged against the code nearest zero, and scans that cannot be judged

# Cases that fail for a reason the logic cannot remove, each with its reason. The bench runs
# and reports them like the others but counts them apart from the failures.
MISSES = {
    "distinct_offsets_tt": "E- reads all ones at code 19 and none at 20, which cannot tell the nearer code, "
                           "and the lower is loaded where 20 is nearer",
    "distinct_offsets_ss": "E+ reads all ones at code 8 and none at 9, and the lower is loaded where 9 is nearer",
}

SLICER_PAIRS = ("ep", "en", "op", "on")
DISTINCT_OFFSETS_V = dict(ep=20e-3, en=-15e-3, op=8e-3, on=-25e-3, mon=30e-3)


def check_nearest(check, side, found, reach=0):
    """Every trim and MON_ZERO at the code whose switching point lies nearest zero, or within reach codes."""
    nearest = {**expect.nearest_trims(side), "mon": expect.nearest_monitor(side)}
    loaded = {**{name: found["trims"][name] for name in SLICER_PAIRS}, "mon": found["mon_zero"]}
    at_loaded = expect.points_mv(side, loaded, loaded["mon"])
    at_nearest = expect.points_mv(side, nearest, nearest["mon"])
    where = "at" if reach == 0 else f"within {reach} code of"
    for name in expect.SLICERS:
        register = "MON_ZERO" if name == "mon" else f"TRIM_{name.upper()}"
        check(abs(loaded[name] - nearest[name]) <= reach,
              f"{register} {loaded[name]} ({at_loaded[name]:+.2f} mV) {where} the code nearest zero, "
              f"{nearest[name]} ({at_nearest[name]:+.2f} mV)")
        check(not found["flags"][f"{name}_fail"] and not found["flags"][f"{name}_retry"],
              f"{name.upper()}_FAIL and {name.upper()}_RETRY clear")


async def distinct_offsets(dut, corner):
    check = Checks(dut)
    lane, side = await open_lane(dut, corner, seed=121, slicer_offset_v=DISTINCT_OFFSETS_V)
    await bring_up(lane, settings_for(side, offset_samples=64))
    check_nearest(check, side, await codes(lane))
    check.done()


@case
async def distinct_offsets_tt(dut):
    await distinct_offsets(dut, "tt")


@case
async def distinct_offsets_ss(dut):
    await distinct_offsets(dut, "ss")


@case
async def distinct_offsets_ff(dut):
    await distinct_offsets(dut, "ff")


async def trim_step_back(dut, corner, step_v):
    """O+ with a trim table that steps back step_v from code 15 to 16, as mismatch samples showed.

    Its zero lies a third of the way from code 16's switching point to code 15's, so code 16 is
    nearest and the counts at codes 14 to 17 read all ones, none, all ones, none. The other
    slicers keep distinct offsets, so no register can pass by holding its reset value.
    """
    check = Checks(dut)
    table = expect.stepped_back(AnalogSide(blocks(corner), seed=0).figures.trim_v, 16, step_v)
    probe = AnalogSide(blocks(corner), seed=0, trim_v={"op": table})
    offset = -expect.points_mv(probe, dict.fromkeys(SLICER_PAIRS, 16), 64)["op"] * 1e-3 - step_v / 3
    lane, side = await open_lane(dut, corner, seed=141, slicer_offset_v={**DISTINCT_OFFSETS_V, "op": offset},
                                 trim_v={"op": table})
    check(expect.nearest_trims(side)["op"] == 16, "code 16 is the nearest zero on the stepped-back table")
    await bring_up(lane, settings_for(side, offset_samples=64))
    check_nearest(check, side, await codes(lane), reach=1)
    check.done()


@case
async def trim_step_back_ff(dut):
    await trim_step_back(dut, "ff", 2.5e-3)


@case
async def trim_step_back_ss(dut):
    await trim_step_back(dut, "ss", 1.5e-3)


@case
async def scan_on_stuck_data(dut):
    check = Checks(dut)
    lane, side = await open_lane(dut, "tt", seed=151, pattern="zeros")
    settings = settings_for(side, offset_samples=64, scan_samples=64)
    await bring_up(lane, settings)
    result = await scan(lane, settings)
    found = await codes(lane)
    dut._log.info("scan on all-zero data: %s", result)
    check(not (await status(lane))["prbs_lock"], "PRBS_LOCK clear on all-zero data")
    check(found["flags"]["scan_invalid"], "SCAN_INVALID set")
    check(not found["flags"]["scan_timeout"], "SCAN_TIMEOUT clear")
    check.done()


@case
async def scan_beyond_reach(dut):
    """An eye of 300 mV a side before the CTLE's limit: PRBS7 locks, and no edge lies in the monitor's reach."""
    check = Checks(dut)
    lane, side = await open_lane(dut, "tt", seed=161, cursors=[0.3])
    settings = settings_for(side, offset_samples=64, scan_samples=64, tap=0, boost=0)
    await bring_up(lane, settings)
    found = await codes(lane)
    windows = expect.scan_edges(side, found["boost"], found["tap"], found["term"], found["mon_zero"])
    check(all(window[2] for window in windows.values()), f"every edge lies beyond the monitor's range ({windows})")
    link = await prbs(lane, PRBS_CYCLES)
    check(link["lock"] and link["errors"] == 0, f"PRBS7 locked with no error ({link})")
    result = await scan(lane, settings)
    found = await codes(lane)
    check(all(result["not_found"].values()), f"no edge found ({result})")
    check((await status(lane))["prbs_lock"], "PRBS_LOCK still set after the scan")
    check(found["flags"]["scan_invalid"], "SCAN_INVALID set")
    check.done()


@case
async def scan_invalid_cleared(dut):
    """A scan on data broken by the tap at 31 sets SCAN_INVALID, and the next scan on good data clears it."""
    check = Checks(dut)
    lane, side = await open_lane(dut, "tt", seed=171)
    settings = settings_for(side, offset_samples=64, scan_samples=128)
    await bring_up(lane, settings)
    await lane.write(reg.TAP, 31)
    await wait_for(lane, lambda s: not s["prbs_lock"], 1024, "PRBS lock lost")
    await scan(lane, settings)
    check((await codes(lane))["flags"]["scan_invalid"], "SCAN_INVALID set by a scan out of lock")
    await lane.write(reg.TAP, settings.tap)
    await wait_for(lane, lambda s: s["prbs_lock"], 4096, "PRBS lock")
    result = await scan(lane, settings)
    found = await codes(lane)
    check(not found["flags"]["scan_invalid"], "SCAN_INVALID cleared by a scan in lock")
    check_scan(check, side, found, result)
    check.done()
