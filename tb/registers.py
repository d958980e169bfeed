"""rx_ctrl's host registers: addresses, reset values and field decoding."""

CTRL = 0x00
STATUS = 0x01
FLAGS = 0x02
TRIPS = 0x03
TERM = 0x04
BOOST = 0x05
TAP = 0x06
TRIM = {"ep": 0x07, "en": 0x08, "op": 0x09, "on": 0x0A, "mon": 0x0B}
MON_CODE = 0x0C
H1SIGN = 0x0D
MON_ZERO = 0x0E
SETTLE = 0x0F
RECAL = 0x10
OFFSET_SAMPLES = 0x11
SCAN_SAMPLES = 0x12
EDGES = {"one_upper": 0x13, "one_lower": 0x14, "zero_upper": 0x15, "zero_lower": 0x16}
PRBS_ERRORS = 0x17
MON_RANGE = 0x18
MON_ZERO_X2 = 0x19
ADAPT = 0x1A
ADAPT_CODES = 0x1B

START = 1 << 0
SCAN = 1 << 1
POWER_DOWN = 1 << 2

# MON_RANGE fields the host writes
RANGE_X2 = 1 << 0
SCAN_FORCE = 1 << 1
RANGE_BITS = {"range": 0, "scan_force": 1, "scan_range": 4, "mon_x2_fail": 8, "mon_x2_retry": 9}

# ADAPT: ENABLE is written by the host, the rest is status
ADAPT_ENABLE = 1 << 0
ADAPT_BITS = {"enable": 0, "finished": 8, "closed": 9, "step_limit": 10, "reversed": 11, "timeout": 12}

STATES = {0: "idle", 1: "termination", 2: "settle", 3: "offset", 4: "mission", 5: "recalibration",
          6: "power-down", 7: "adaptation"}
MISSION = 4
ADAPTATION = 7

# one core cycle is 8 ns, and SETTLE and RECAL count in 1024 of them
UNIT_S = 1024 * 8e-9

# SETTLE's reset value is the rx_vcm bench's settling at ss from discharged board capacitors to
# within 10 mV (12.75 ms) with 22 % to spare
RESET_VALUES = {
    CTRL: 0, STATUS: 0, FLAGS: 0, TRIPS: 0, TERM: 16, BOOST: 0, TAP: 0,
    TRIM["ep"]: 16, TRIM["en"]: 16, TRIM["op"]: 16, TRIM["on"]: 16, TRIM["mon"]: 16,
    MON_CODE: 64, H1SIGN: 1, MON_ZERO: 64, SETTLE: 1900, RECAL: 12207,
    OFFSET_SAMPLES: 256, SCAN_SAMPLES: 256, PRBS_ERRORS: 0, MON_RANGE: 0, MON_ZERO_X2: 64,
    ADAPT: 0, ADAPT_CODES: 0,
    **{address: 0 for address in EDGES.values()},
}

FLAG_BITS = {
    "term_fail": 0, "ep_fail": 1, "en_fail": 2, "op_fail": 3, "on_fail": 4, "mon_fail": 5,
    "term_timeout": 6, "offset_timeout": 7, "scan_timeout": 8,
    "ep_retry": 9, "en_retry": 10, "op_retry": 11, "on_retry": 12, "mon_retry": 13,
    "recal_stuck": 14,
    "scan_invalid": 15,
}


def _word(value):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 0xFFFF:
        raise ValueError(f"a register reads 16 bits, got {value!r}")
    return value


def status(value):
    value = _word(value)
    if value & 0x80:
        raise ValueError(f"STATUS bit 7 is unused and read 1 ({value:#06x})")
    state = value & 0x7
    if state not in STATES:
        raise ValueError(f"STATUS holds state {state}, which the sequencer does not have")
    return {"state": state, "trained": bool(value & 0x8), "scan_busy": bool(value & 0x10),
            "scan_done": bool(value & 0x20), "prbs_lock": bool(value & 0x40), "recal_runs": value >> 8}


def flags(value):
    value = _word(value)
    unused = 0xFFFF & ~sum(1 << bit for bit in FLAG_BITS.values())
    if value & unused:
        raise ValueError(f"FLAGS bits {value & unused:#06x} are unused and read 1 ({value:#06x})")
    return {name: bool(value >> bit & 1) for name, bit in FLAG_BITS.items()}


def trips(value):
    value = _word(value)
    trip_a, trip_b = value & 0x3F, value >> 8 & 0x3F
    if value & 0xC0C0 or trip_a > 32 or trip_b > 32:
        raise ValueError(f"TRIPS {value:#06x} is not two trip codes of 0 to 32")
    return {"a": trip_a, "b": trip_b}


def edge(value):
    """(code, not_found) of an EDGE register."""
    value = _word(value)
    if value & 0x7F80:
        raise ValueError(f"EDGE {value:#06x} has unused bits set")
    return value & 0x7F, bool(value >> 15)


def mon_range(value):
    """MON_RANGE fields; scan_range is the range of the last scan's edges (0 for x1, 1 for x2)."""
    value = _word(value)
    unused = 0xFFFF & ~sum(1 << bit for bit in RANGE_BITS.values())
    if value & unused:
        raise ValueError(f"MON_RANGE bits {value & unused:#06x} are unused and read 1 ({value:#06x})")
    fields = {name: value >> bit & 1 for name, bit in RANGE_BITS.items()}
    return {name: field if name in ("range", "scan_range") else bool(field) for name, field in fields.items()}


def adapt(value):
    """ADAPT fields: enable and the flags of the last adaptation, with steps its count of tap moves."""
    value = _word(value)
    unused = 0xFFFF & ~(sum(1 << bit for bit in ADAPT_BITS.values()) | 0xF0)
    if value & unused:
        raise ValueError(f"ADAPT bits {value & unused:#06x} are unused and read 1 ({value:#06x})")
    fields = {name: bool(value >> bit & 1) for name, bit in ADAPT_BITS.items()}
    fields["steps"] = value >> 4 & 0xF
    if fields["steps"] > 8:
        raise ValueError(f"ADAPT holds {fields['steps']} steps, more than the eight the refinement may take")
    return fields


def adapt_codes(value):
    """(boost, tap) the last adaptation found."""
    value = _word(value)
    if value & 0xE0F8:
        raise ValueError(f"ADAPT_CODES {value:#06x} has unused bits set")
    return {"boost": value & 0x7, "tap": value >> 8 & 0x1F}
